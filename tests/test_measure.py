import importlib.util
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from jordac import dnl_post, floorplan, measure, runtime, tran_post

CASES = pathlib.Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

LSB = make_cases.LSB


# DNL AND INL
def test_wide_step_is_found_with_its_size_and_sign():
    levels = np.loadtxt(CASES / "staircase_wide_step.txt")
    dnl, inl = measure.linearity(levels)
    value, index = measure.worst(dnl)
    end_point_lsb = (1023 + 0.6) / 1023
    assert index == make_cases.WIDE_CODE - 1
    assert value == pytest.approx(1.6 / end_point_lsb - 1, abs=1e-6)
    wide = make_cases.WIDE_CODE
    assert measure.worst(inl)[0] == pytest.approx((wide + 0.6) * 1023 / 1023.6 - wide, rel=1e-6)


def test_falling_staircase_fails():
    with pytest.raises(measure.MeasurementError):
        measure.linearity(-np.loadtxt(CASES / "staircase_wide_step.txt"))


def test_heavy_slot_sets_the_carry_where_the_decoder_switches_it():
    weights = np.loadtxt(CASES / "weights_slot7_heavy.txt")
    order = floorplan.read_order()
    levels = measure.code_levels(weights[:31], weights[31:], order)
    dnl, _ = measure.linearity(levels)
    carries = measure.major_carries(dnl)
    value, index = measure.worst(carries)
    assert index + 1 == order.index(7) + 1
    assert order.index(7) != 7
    assert value == pytest.approx(0.5 * 1023 / 1023.5 + (1023 / 1023.5 - 1), abs=1e-6)

    lighter = weights.copy()
    lighter[7] -= 1.0 * LSB
    value, _ = measure.worst(measure.major_carries(measure.linearity(measure.code_levels(lighter[:31], lighter[31:], order))[0]))
    assert value < -0.4


@pytest.mark.parametrize("values, expected", [([0.3, -0.7], -0.7), ([-0.7, 0.3], -0.7), ([0.7, -0.3], 0.7), ([-0.3, 0.7], 0.7)])
def test_worst_takes_the_largest_magnitude_in_either_order(values, expected):
    assert measure.worst(values)[0] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        measure.worst([])
    with pytest.raises(measure.MeasurementError):
        measure.worst([0.1, np.nan])


# SETTLING
def test_exponential_settles_at_its_known_time():
    tau = 20e-9
    time = np.linspace(0, 1e-6, 20001)
    values = 1 - np.exp(-time / tau)
    assert measure.settling_time(time, values, 0, 1e-6, 1.0, 1e-3) == pytest.approx(tau * np.log(1e3), rel=1e-3)
    falling = np.exp(-time / tau)
    assert measure.settling_time(time, falling, 0, 1e-6, 0.0, 1e-3) == pytest.approx(tau * np.log(1e3), rel=1e-3)


def test_settling_read_on_the_10_ns_grid_of_a_flat_stretch():
    # The tran testbench limits its step to 10 ns, so the tail is read between points that far apart.
    tau = 20e-9
    time = np.arange(0, 1e-6 + 1e-12, 10e-9)
    values = 1 - np.exp(-time / tau)
    assert measure.settling_time(time, values, 0, 1e-6, 1.0, 1e-3) == pytest.approx(tau * np.log(1e3), abs=1e-9)


def test_waveform_that_never_settles_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(time, np.sin(time * 1e8), 0, 1e-6, 0.0, 1e-3)


# TRAN FIGURES
def test_tran_figures_of_a_synthetic_run(tmp_path):
    make_cases.tran(tmp_path)
    time, vectors = measure.read_wrdata(tmp_path / "tran.dat", ["vod", "ph2", "ph1"])
    values = tran_post.figures(time, vectors["vod"], vectors["ph2"], vectors["ph1"])
    assert values["settle_ns"] == pytest.approx(make_cases.TAU * np.log(1023 / 0.5) * 1e9, rel=0.01)
    assert values["fs_span_v"] == pytest.approx(1023 * LSB, rel=1e-4)
    assert values["level_error_lsb"] == pytest.approx(make_cases.LEVEL_ERROR_LSB, abs=0.01)
    assert values["hold_error_lsb"] == pytest.approx(make_cases.DROOP_LSB, abs=0.01)
    assert values["glitch_up_mv"] == values["glitch_down_mv"] == values["glitch_carry_mv"] == 0


def test_glitch_of_a_step_that_first_moves_the_wrong_way():
    # a triangle 0.6 V deep and 40 ns wide below the old level, then an exponential rise to the new one
    time = np.linspace(0, 1e-6, 100001)
    old, new = -0.8, 0.8
    triangle = np.clip(1 - np.abs(time - 20e-9) / 20e-9, 0, None) * 0.6
    rise = np.where(time > 40e-9, (new - old) * (1 - np.exp(-(time - 40e-9) / 20e-9)), 0)
    vod = old - triangle + rise
    peak, area = tran_post.glitch(time, vod, 0, 1e-6, old, new)
    assert peak == pytest.approx(0.6, rel=1e-3)
    assert area == pytest.approx(0.5 * 0.6 * 40e-9, rel=1e-3)
    peak, area = tran_post.glitch(time, -vod, 0, 1e-6, -old, -new)
    assert peak == pytest.approx(0.6, rel=1e-3)


def test_glitch_of_a_clean_step_is_zero_and_of_no_step_fails():
    time = np.linspace(0, 1e-6, 1001)
    vod = 0.8 * (1 - np.exp(-time / 20e-9))
    assert tran_post.glitch(time, vod, 0, 1e-6, 0.0, 0.8) == (0.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        tran_post.glitch(time, vod, 0, 1e-6, 0.5, 0.5)


def test_tran_with_inverted_output_fails(tmp_path):
    make_cases.tran(tmp_path)
    time, vectors = measure.read_wrdata(tmp_path / "tran.dat", ["vod", "ph2", "ph1"])
    with pytest.raises(measure.MeasurementError):
        tran_post.figures(time, -vectors["vod"], vectors["ph2"], vectors["ph1"])


# DNL FIGURES
def test_dnl_figures_from_a_synthetic_step_record():
    time, vod = make_cases.dnl_record(np.loadtxt(CASES / "weights_slot7_heavy.txt"), -1023 * LSB / 2 + 3e-3)
    values = dnl_post.figures(time, vod, floorplan.read_order())
    assert values["major_carry_dnl_lsb"] == pytest.approx(0.5, abs=0.01)
    assert values["major_carry_worst_count"] == floorplan.read_order().index(7) + 1


# MIDSCALE OFFSET
# The baseline is 3 mV above -511.5 LSB, so ideal weights put the mean of codes 511 and 512 at 3 mV.
# Code 511 holds 15 slots and every LSB bit, code 512 holds 16 slots and no LSB bit.
def midscale_offset_mv(weights):
    time, vod = make_cases.dnl_record(weights, -511.5 * LSB + 3e-3)
    return dnl_post.figures(time, vod, floorplan.read_order())["offset_mv"]


def test_ideal_weights_give_the_baseline_offset():
    assert midscale_offset_mv(np.loadtxt(CASES / "weights_ideal.txt")) == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("kind, position, heavy_lsb, offset_mv", [
    ("slot", 0, 1.0, 4.5625),      # on at both codes
    ("slot", 15, 1.0, 3.78125),    # on at code 512 only
    ("slot", 16, 1.0, 3.0),        # off at both codes
    ("bit", 4, 1.0, 3.78125),      # on at code 511 only
    ("bit", 0, -1.0, 2.21875),
])
def test_heavy_element_moves_the_midscale_offset(kind, position, heavy_lsb, offset_mv):
    weights = np.loadtxt(CASES / "weights_ideal.txt")
    index = floorplan.read_order()[position] if kind == "slot" else measure.THERMO + position
    weights[index] += heavy_lsb * LSB
    assert midscale_offset_mv(weights) == pytest.approx(offset_mv, abs=1e-6)


def test_midscale_of_garbled_levels_fails():
    levels = (np.arange(1024) - 511.5) * LSB
    with pytest.raises(measure.MeasurementError):
        measure.midscale_level(levels[:1000])
    levels[512] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.midscale_level(levels)


def test_dnl_record_cut_short_fails(tmp_path):
    root = pathlib.Path(__file__).parents[1]
    shutil.copy(CASES / "dnl_cut_short.dat", tmp_path / "dnl.dat")
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 240.5 \n")
    done = subprocess.run([sys.executable, "-m", "jordac.dnl_post", str(tmp_path)], capture_output=True, text=True,
                          env={"PYTHONPATH": str(root / "python")})
    assert done.returncode != 0
    assert done.stdout.startswith("ERROR:")


# MISSING OR GARBLED INPUT
def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "absent.dat", ["vod"])


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "tran.dat").write_text("0 1.0 0 0.0\nnot a number\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "tran.dat", ["vod", "ph2"])


def test_waveform_with_wrong_columns_fails(tmp_path):
    (tmp_path / "dnl.dat").write_text("0 1.0 0 2.0\n1e-9 1.0 1e-9 2.0\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "dnl.dat", ["vod"])


@pytest.mark.parametrize("module", ["jordac.tran_post", "jordac.dnl_post"])
def test_post_scripts_fail_loudly_without_a_waveform(tmp_path, module):
    root = pathlib.Path(__file__).parents[1]
    done = subprocess.run([sys.executable, "-m", module, str(tmp_path)], capture_output=True, text=True,
                          env={"PYTHONPATH": str(root / "python")})
    assert done.returncode != 0
    assert done.stdout.startswith("ERROR:")


# RUN TIME
def test_run_time_is_the_last_rusage_report(tmp_path):
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 1.5 \nop\nTotal elapsed time (seconds) = 12.25 \n")
    assert runtime.run_seconds(tmp_path / "run.log") == 12.25


def test_log_without_rusage_fails(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 3\n")
    with pytest.raises(measure.MeasurementError):
        runtime.run_seconds(tmp_path / "run.log")
