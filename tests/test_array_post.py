import numpy as np
import pytest

from jordac import array_post, floorplan
from jordac.measure import MeasurementError

UNIT = 0.1  # pC of one LSB on one side
CF_P, CF_N = 2.25e-12, 2.31e-12


def ideal_weights():
    return np.concatenate([np.full(31, 32.0), 2.0 ** np.arange(5)])


def record(weights_p, weights_n, cf_p=CF_P, cf_n=CF_N, own_p=0.0, own_n=0.0, together=False):
    """Charge into VGP and VGN in the bench's pC, each element stepping at its edge, P gaining and N
    losing charge. Then OUTP steps up and OUTN down, or both up when together is set. A rising node
    pushes charge into either VG as a rising P plate does. CF of the P half runs to OUTN, and own_p is
    a coupling from VGP to OUTP (own_n from VGN to OUTN)."""
    edges = array_post.FIRST_STEP + np.arange(len(weights_p)) * array_post.STEP
    output = array_post.OUTPUT_STEP_TIME
    time = np.sort(np.concatenate([[0.0], edges, edges + 1e-9, [output, output + 1e-9, output + array_post.STEP]]))
    done = time[:, None] >= edges[None, :] + 1e-9
    stepped = (time >= output + 1e-9) * array_post.OUTPUT_STEP / array_post.CHARGE_SCALE
    outp, outn = stepped, (stepped if together else -stepped)
    charge_p = 0.3 + done @ weights_p * UNIT + outn * cf_p + outp * own_p
    charge_n = -0.2 - done @ weights_n * UNIT + outp * cf_n + outn * own_n
    return time, charge_p, charge_n


def array_figures(weights_p, weights_n=None):
    weights_n = weights_p if weights_n is None else weights_n
    time, charge_p, charge_n = record(weights_p, weights_n)
    return array_post.figures(time, charge_p, charge_n, floorplan.read_order())


def test_ideal_array_has_no_dnl():
    values = array_figures(ideal_weights())
    assert values["major_carry_dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert values["lsb_section_lsb"] == pytest.approx(31)


def test_light_lsb_section_reads_at_every_carry():
    # An LSB section 1% light is 0.31 LSB short, and the end-point LSB shrinks with it.
    weights = ideal_weights()
    weights[31:] *= 0.99
    lsb = (31 * 32 + 31 * 0.99) / 1023
    values = array_figures(weights)
    assert values["major_carry_dnl_lsb"] == pytest.approx(abs((32 - 31 * 0.99) / lsb - 1), rel=1e-6)
    assert values["lsb_section_lsb"] == pytest.approx(31 * 0.99 / lsb, rel=1e-6)


@pytest.mark.parametrize("step", [3, 20])
def test_heavy_slot_reads_at_its_own_carry(step):
    weights = ideal_weights()
    slot = floorplan.read_order()[step - 1]
    weights[slot] += 0.5
    values = array_figures(weights)
    assert values["major_carry_worst_count"] == step
    assert values["major_carry_dnl_lsb"] == pytest.approx(0.5, abs=2e-3)


def test_sides_add():
    weights_p, weights_n = ideal_weights(), ideal_weights()
    slot = floorplan.read_order()[4]
    weights_p[slot] += 0.6
    weights_n[slot] += 0.4
    values = array_figures(weights_p, weights_n)
    assert values["major_carry_worst_count"] == 5
    assert values["major_carry_dnl_lsb"] == pytest.approx(0.5, abs=2e-3)


def test_inverted_charge_gives_the_same_figures():
    weights = ideal_weights()
    weights[floorplan.read_order()[9]] += 0.5
    time, charge_p, charge_n = record(weights, weights)
    direct = array_post.figures(time, charge_p, charge_n, floorplan.read_order())
    inverted = array_post.figures(time, -charge_p, -charge_n, floorplan.read_order())
    assert inverted == pytest.approx(direct)


def test_element_moving_the_wrong_way_fails():
    weights = ideal_weights()
    weights[33] = -4.0
    with pytest.raises(MeasurementError):
        array_figures(weights)


def test_record_cut_short_fails():
    time, charge_p, charge_n = record(ideal_weights(), ideal_weights())
    kept = time < array_post.FIRST_STEP + 20 * array_post.STEP
    with pytest.raises(MeasurementError):
        array_post.figures(time[kept], charge_p[kept], charge_n[kept], floorplan.read_order())


def test_flat_record_fails():
    time = np.linspace(0, 2e-6, 100)
    with pytest.raises(MeasurementError):
        array_post.figures(time, np.zeros_like(time), np.zeros_like(time), floorplan.read_order())


# FEEDBACK CAPACITANCE
@pytest.mark.parametrize("cf_p, cf_n", [(2.25e-12, 2.31e-12), (2.31e-12, 2.25e-12)])
def test_feedback_capacitance_of_each_side(cf_p, cf_n):
    time, charge_p, charge_n = record(ideal_weights(), ideal_weights(), cf_p, cf_n)
    assert array_post.feedback_capacitance(time, charge_p, charge_n) == pytest.approx((cf_p, cf_n), rel=1e-9)
    values = array_post.figures(time, charge_p, charge_n, floorplan.read_order())
    assert (values["cfp_ff"], values["cfn_ff"]) == pytest.approx((cf_p * 1e15, cf_n * 1e15), rel=1e-9)


def test_feedback_capacitance_of_an_inverted_record():
    time, charge_p, charge_n = record(ideal_weights(), ideal_weights())
    assert array_post.feedback_capacitance(time, -charge_p, -charge_n) == pytest.approx((CF_P, CF_N), rel=1e-9)


def test_coupling_to_the_own_side_output_subtracts():
    # 20 fF from VGP to OUTP and 5 fF from VGN to OUTN, as the differential circuit sees them
    time, charge_p, charge_n = record(ideal_weights(), ideal_weights(), own_p=20e-15, own_n=5e-15)
    cf_p, cf_n = array_post.feedback_capacitance(time, charge_p, charge_n)
    assert (cf_p, cf_n) == pytest.approx((CF_P - 20e-15, CF_N - 5e-15), rel=1e-9)


def test_outputs_stepped_together_fail():
    time, charge_p, charge_n = record(ideal_weights(), ideal_weights(), together=True)
    with pytest.raises(MeasurementError):
        array_post.feedback_capacitance(time, charge_p, charge_n)


def test_output_step_the_wrong_way_fails():
    time, charge_p, charge_n = record(ideal_weights(), ideal_weights(), CF_P, -CF_N)
    with pytest.raises(MeasurementError):
        array_post.feedback_capacitance(time, charge_p, charge_n)


def test_missing_output_step_fails():
    time, charge_p, charge_n = record(ideal_weights(), ideal_weights(), 0.0, 0.0)
    with pytest.raises(MeasurementError):
        array_post.feedback_capacitance(time, charge_p, charge_n)


def test_record_ending_before_the_output_step_fails():
    time, charge_p, charge_n = record(ideal_weights(), ideal_weights())
    kept = time < array_post.OUTPUT_STEP_TIME + 10e-9
    with pytest.raises(MeasurementError):
        array_post.feedback_capacitance(time[kept], charge_p[kept], charge_n[kept])
