import importlib.util
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from jordac import array_post, floorplan, model_bench, multitone
from jordac.measure import THERMO, MeasurementError, code_levels
from jordac.spectrum import read_record

ROOT = pathlib.Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

UNIT = 0.053                             # charge of one slot into one VG, pC
CF = 2.12                                # pF
GAIN = 3000
LSB = make_cases.LSB
HEAVY_CARRY = 0.5 * 1023 / 1023.5 + (1023 / 1023.5 - 1)


def element_weights():
    return np.concatenate([np.full(THERMO, UNIT), UNIT * 2.0 ** np.arange(5) / 32])


def write_columns(path, time, *vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]), fmt="%.12e")


# ARRAY CHARGE WEIGHTS
def array_record(weights_p, weights_n):
    """Charge into VGP and VGN, each element stepping over 1 ns from its edge in the array bench."""
    edges = model_bench.ARRAY_FIRST_STEP + np.arange(len(weights_p)) * model_bench.ARRAY_STEP
    time = np.sort(np.concatenate([[0.0], edges, edges + 1e-9, [edges[-1] + model_bench.ARRAY_STEP]]))
    done = time[:, None] >= edges[None, :] + 1e-9
    return time, 0.31 + done @ weights_p, -0.17 + done @ weights_n


def test_charge_weights_find_the_heavy_slot_on_both_sides():
    weights = element_weights()
    weights[9] += 0.5 * UNIT / 32
    weights_n = -weights.copy()
    weights_n[33] *= 0.9
    weight_p, weight_n = model_bench.charge_weights(*array_record(weights, weights_n))
    assert weight_p == pytest.approx(weights, abs=1e-12)
    assert weight_n == pytest.approx(weights_n, abs=1e-12)
    assert int(np.argmax(weight_p[:THERMO])) == 9


def test_charge_weights_with_the_sides_swapped_fail():
    weights = element_weights()
    with pytest.raises(MeasurementError):
        model_bench.charge_weights(*array_record(-weights, weights))


def test_element_that_moves_no_charge_fails():
    weights = element_weights()
    weights[32] = 0.0
    with pytest.raises(MeasurementError):
        model_bench.charge_weights(*array_record(weights, -weights))


def test_array_record_cut_short_fails():
    weights = element_weights()
    time, charge_p, charge_n = array_record(weights, -weights)
    kept = time < 1.5e-6
    with pytest.raises(MeasurementError):
        model_bench.charge_weights(time[kept], charge_p[kept], charge_n[kept])


# OTA TRANSFER
def vid_needed(vod):
    return vod / GAIN + 2e-4 * vod ** 2 + 5e-4 * vod ** 3


def slope_needed(vod):
    return 1 / GAIN + 4e-4 * vod + 1.5e-3 * vod ** 2


def transfer_sweep(peak=0.94, step=1e-6, follow=15e-6):
    """vod ramps from -peak to peak and back as in the transfer bench. The OTA needs follow more input
    while the output rises and as much less while it falls."""
    time = np.arange(0, 2 * model_bench.SWEEP_TIME + step / 2, step) + model_bench.SWEEP_START
    rising = time <= model_bench.SWEEP_START + model_bench.SWEEP_TIME
    position = (time - model_bench.SWEEP_START) / model_bench.SWEEP_TIME
    vod = np.where(rising, -peak + 2 * peak * position, peak - 2 * peak * (position - 1))
    vid = vid_needed(vod) + np.where(rising, follow, -follow)
    return time, vid, vod


def test_transfer_table_is_the_cubic_with_the_ramp_offset_cancelled():
    grid, table = model_bench.transfer_table(*transfer_sweep())
    assert len(grid) == model_bench.TRANSFER_POINTS
    assert grid[0] == pytest.approx(-0.9) and grid[-1] == pytest.approx(0.9)
    assert table == pytest.approx(vid_needed(grid), abs=1e-8)


def test_transfer_sweep_that_falls_first_fails():
    time, vid, vod = transfer_sweep()
    with pytest.raises(MeasurementError):
        model_bench.transfer_table(time, -vid, -vod)


def test_transfer_sweep_with_a_glitch_fails():
    time, vid, vod = transfer_sweep()
    vod[300] = vod[298]
    with pytest.raises(MeasurementError):
        model_bench.transfer_table(time, vid, vod)


def test_transfer_sweep_short_of_the_span_fails():
    with pytest.raises(MeasurementError):
        model_bench.transfer_table(*transfer_sweep(peak=0.85))


def test_transfer_sweep_with_few_points_fails():
    with pytest.raises(MeasurementError):
        model_bench.transfer_table(*transfer_sweep(step=25e-6))


def test_transfer_sweep_stopped_at_the_turn_fails():
    time, vid, vod = transfer_sweep()
    kept = time <= model_bench.SWEEP_START + model_bench.SWEEP_TIME
    with pytest.raises(MeasurementError):
        model_bench.transfer_table(time[kept], vid[kept], vod[kept])


# OTA GAIN
def test_gain_of_a_linear_table():
    grid = np.linspace(-0.9, 0.9, 401)
    assert model_bench.gain_db(grid, grid / GAIN, 0.0) == pytest.approx(20 * np.log10(GAIN), abs=1e-9)


@pytest.mark.parametrize("at", [0.0, -0.8, 0.8])
def test_gain_of_the_measured_cubic(at):
    # The quadratic term gives 60.2 dB at -0.8 V and 55.9 dB at +0.8 V.
    grid, table = model_bench.transfer_table(*transfer_sweep())
    assert model_bench.gain_db(grid, table, at) == pytest.approx(-20 * np.log10(slope_needed(at)), abs=1e-3)


def test_gain_of_mismatched_tables_fails():
    grid = np.linspace(-0.9, 0.9, 401)
    with pytest.raises(ValueError):
        model_bench.gain_db(grid, grid[:-1] / GAIN, 0.0)


@pytest.mark.parametrize("change", ["falling", "flat", "outside"])
def test_gain_of_a_garbled_table_fails(change):
    grid = np.linspace(-0.9, 0.9, 401)
    table = {"falling": -grid / GAIN, "flat": np.zeros_like(grid), "outside": grid / GAIN}[change]
    with pytest.raises(ValueError):
        model_bench.gain_db(grid, table, 1.5 if change == "outside" else 0.0)


# SLEW
def settling(time, start, end, slew, tau=10e-9):
    """Step from start to end at the slew limit until slew * tau remains, then one time constant."""
    step = end - start
    linear = slew * tau
    slewing = max(abs(step) - linear, 0.0) / slew
    elapsed = np.maximum(time, 0.0)
    settled = end - np.sign(step) * min(linear, abs(step)) * np.exp(-(elapsed - slewing) / tau)
    return np.where(elapsed < slewing, start + np.sign(step) * slew * elapsed, settled)


def step_record(rise, fall, low=-0.8, high=0.8):
    time = np.arange(0, 13001) * 0.1e-9
    up = settling(time - model_bench.STEP_UP, low, high, rise)
    down = settling(time - model_bench.STEP_DOWN, high, low, fall)
    return time, np.where(time < model_bench.STEP_DOWN, up, down)


@pytest.mark.parametrize("rise, fall", [(50e6, 80e6), (80e6, 50e6)])
def test_slew_of_each_edge(rise, fall):
    time, vod = step_record(rise, fall)
    assert model_bench.slew_rate(time, vod, model_bench.STEP_UP, model_bench.STEP_DOWN) == pytest.approx(rise, rel=1e-6)
    assert model_bench.slew_rate(time, -vod, model_bench.STEP_DOWN, time[-1]) == pytest.approx(fall, rel=1e-6)


@pytest.mark.parametrize("first, second", [(40e6, 70e6), (70e6, 40e6)])
def test_slew_is_the_steepest_stretch_of_the_step(first, second):
    time = np.arange(0, 13001) * 0.1e-9
    corner = model_bench.STEP_UP + 0.8 / first
    end = corner + 0.8 / second
    vod = np.interp(time, [0, model_bench.STEP_UP, corner, end, time[-1]], [-0.8, -0.8, 0.0, 0.8, 0.8])
    assert model_bench.slew_rate(time, vod, model_bench.STEP_UP, model_bench.STEP_DOWN) == pytest.approx(70e6, rel=1e-6)


def test_step_that_moves_half_a_volt_fails():
    time, vod = step_record(50e6, 50e6, low=-0.25, high=0.25)
    with pytest.raises(MeasurementError):
        model_bench.slew_rate(time, vod, model_bench.STEP_UP, model_bench.STEP_DOWN)


def test_step_record_cut_short_fails():
    time, vod = step_record(50e6, 50e6)
    kept = time < 700e-9
    with pytest.raises(MeasurementError):
        model_bench.slew_rate(time[kept], vod[kept], model_bench.STEP_UP, model_bench.STEP_DOWN)


def test_step_the_wrong_way_fails():
    time, vod = step_record(50e6, 50e6)
    with pytest.raises(MeasurementError):
        model_bench.slew_rate(time, -vod, model_bench.STEP_UP, model_bench.STEP_DOWN)


# FEEDBACK CAPACITANCE
# The array bench's reader gives CF in farads, and the model keeps pF.
def stand_in_reader(cf_p, cf_n, seen=None):
    def read(time, charge_p, charge_n):
        if seen is not None:
            seen.append((np.array(time), np.array(charge_p), np.array(charge_n)))
        return cf_p, cf_n
    return read


def test_feedback_capacitance_is_kept_in_pf(monkeypatch):
    seen = []
    monkeypatch.setattr(array_post, "feedback_capacitance", stand_in_reader(2.12e-12, 2.08e-12, seen))
    time, charge_p, charge_n = array_record(element_weights(), -element_weights())
    cf_p, cf_n = model_bench.feedback_capacitance(time, charge_p, charge_n)
    assert (cf_p, cf_n) == (pytest.approx(2.12, abs=1e-12), pytest.approx(2.08, abs=1e-12))
    assert len(seen) == 1
    assert seen[0][1] == pytest.approx(charge_p) and seen[0][2] == pytest.approx(charge_n)


@pytest.mark.parametrize("cf_p, cf_n", [(-2.12e-12, 2.08e-12), (2.12e-12, 0.0), (float("nan"), 2.08e-12)])
def test_feedback_capacitance_that_is_not_positive_fails(monkeypatch, cf_p, cf_n):
    monkeypatch.setattr(array_post, "feedback_capacitance", stand_in_reader(cf_p, cf_n))
    with pytest.raises(MeasurementError):
        model_bench.feedback_capacitance(*array_record(element_weights(), -element_weights()))


def test_feedback_capacitance_of_one_side_fails(monkeypatch):
    monkeypatch.setattr(array_post, "feedback_capacitance", lambda *waves: 2.12e-12)
    with pytest.raises(MeasurementError):
        model_bench.feedback_capacitance(*array_record(element_weights(), -element_weights()))


def test_feedback_capacitance_from_the_array_bench_output_step():
    # The array bench steps OUTP up and OUTN down 0.5 V at 1.74 us, after its 36 element steps. A rising
    # output pushes charge into VG as a rising P plate does, so VGP, whose CF runs to OUTN, loses charge.
    time, charge_p, charge_n = array_record(element_weights(), -element_weights())
    time = np.concatenate([time, [1.74e-6, 1.741e-6, 1.8e-6]])
    stepped = time >= 1.741e-6
    charge_p = np.concatenate([charge_p, np.full(3, charge_p[-1])]) - 0.5 * 2.12 * stepped
    charge_n = np.concatenate([charge_n, np.full(3, charge_n[-1])]) + 0.5 * 2.08 * stepped
    cf_p, cf_n = model_bench.feedback_capacitance(time, charge_p, charge_n)
    assert (cf_p, cf_n) == (pytest.approx(2.12, abs=1e-9), pytest.approx(2.08, abs=1e-9))
    with pytest.raises(MeasurementError):
        model_bench.feedback_capacitance(time[time < 1.75e-6], charge_p[time < 1.75e-6], charge_n[time < 1.75e-6])


# REFERENCES
def test_reference_swing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREFP", "1.4")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.2")
    assert model_bench.reference_swing() == pytest.approx(1.2, abs=1e-12)


@pytest.mark.parametrize("vrefp, vrefn", [(None, "0.3"), ("1.3", None), ("1.3", "low"), ("0.3", "1.3")])
def test_missing_or_garbled_references_fail(monkeypatch, vrefp, vrefn):
    for name, value in (("SIGNOFF_VREFP", vrefp), ("SIGNOFF_VREFN", vrefn)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    with pytest.raises(MeasurementError):
        model_bench.reference_swing()


# PARAMETERS OF A CORNER
@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREFP", "1.4")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.2")
    monkeypatch.setattr(array_post, "feedback_capacitance", stand_in_reader(2.12e-12, 2.08e-12))


def write_block_runs(folder, weights_p, weights_n, rise, fall):
    write_columns(folder / "array.dat", *array_record(weights_p, weights_n))
    write_columns(folder / "model_transfer.dat", *transfer_sweep())
    write_columns(folder / "model_step.dat", *step_record(rise, fall))


@pytest.mark.parametrize("rise, fall", [(50e6, 80e6), (80e6, 50e6)])
def test_parameters_of_synthetic_block_runs(tmp_path, corner, rise, fall):
    weights = element_weights()
    write_block_runs(tmp_path, weights, -0.98 * weights, rise, fall)
    switched = 2.10 + 0.5 * 1.98 * weights.sum() / 1.2
    values = model_bench.parameters(tmp_path, "ugf_mhz             =  1.510000e+01\nota_cin_pf = 0.16\n",
                                    f"c_vg_array_pf = {switched + 0.05}\n")
    assert values["weight_p"] == pytest.approx(weights, abs=1e-12)
    assert values["weight_n"] == pytest.approx(-0.98 * weights, abs=1e-12)
    assert values["cf_p"] == pytest.approx(2.12, abs=1e-12)
    assert values["cf_n"] == pytest.approx(2.08, abs=1e-12)
    assert values["c_vg"] == pytest.approx(switched + 0.05 + 0.16, abs=1e-9)
    assert values["c_vg_quiet"] == pytest.approx(0.05, abs=1e-9)
    assert values["ota_cin"] == pytest.approx(0.16)
    assert values["ugf_hz"] == pytest.approx(15.1e6)
    assert values["slew"] == pytest.approx(50e6, rel=1e-6)
    assert values["vod_first"] == pytest.approx(-0.9)
    assert values["vod_step"] == pytest.approx(0.0045)
    assert values["transfer"] == pytest.approx(vid_needed(np.linspace(-0.9, 0.9, 401)), abs=1e-8)


GOOD_CVG = "c_vg_array_pf = 500\n"
GOOD_UGF = "ugf_mhz = 15.1\nota_cin_pf = 0.16\n"


@pytest.mark.parametrize("log", ["", "ugf_mhz = 15.1\nugf_mhz = 14.9\nota_cin_pf = 0.16\n",
                                 "ugf_mhz = failed\nota_cin_pf = 0.16\n", "ugf_mhz = 15.1\n",
                                 "ugf_mhz = 15.1\nota_cin_pf = -0.2\n"])
def test_parameters_without_one_unity_gain_frequency_or_input_capacitance_fail(tmp_path, corner, log):
    weights = element_weights()
    write_block_runs(tmp_path, weights, -weights, 50e6, 50e6)
    with pytest.raises(ValueError):
        model_bench.parameters(tmp_path, log, GOOD_CVG)


@pytest.mark.parametrize("log", ["", "c_vg_array_pf = 0.5\n", "c_vg_array_pf = 5\nc_vg_array_pf = 5\n"])
def test_parameters_without_a_sound_vg_capacitance_fail(tmp_path, corner, log):
    weights = element_weights()
    write_block_runs(tmp_path, weights, -weights, 50e6, 50e6)
    with pytest.raises(MeasurementError):
        model_bench.parameters(tmp_path, GOOD_UGF, log)


def test_parameters_without_the_step_record_fail(tmp_path, corner):
    weights = element_weights()
    write_block_runs(tmp_path, weights, -weights, 50e6, 50e6)
    (tmp_path / "model_step.dat").unlink()
    with pytest.raises(MeasurementError):
        model_bench.parameters(tmp_path, GOOD_UGF, GOOD_CVG)


def test_parameters_without_the_references_fail(tmp_path, corner, monkeypatch):
    weights = element_weights()
    write_block_runs(tmp_path, weights, -weights, 50e6, 50e6)
    monkeypatch.delenv("SIGNOFF_VREFN")
    with pytest.raises(MeasurementError, match="SIGNOFF_VREFN"):
        model_bench.parameters(tmp_path, GOOD_UGF, GOOD_CVG)


# PARAMETER FILE
def ideal_parameters():
    weights = element_weights()
    grid = np.linspace(-0.9, 0.9, 401)
    return {
        "weight_p": weights, "weight_n": -weights, "cf_p": CF, "cf_n": CF, "c_vg": CF + weights.sum(),
        "vod_first": grid[0], "vod_step": grid[1] - grid[0], "transfer": grid / GAIN,
        "ugf_hz": 15e6, "slew": 50e6,
    }


def test_parameter_file_lines(tmp_path):
    # Spread the values over every digit so that a shorter format shows.
    random = np.random.default_rng(7)
    values = {name: value * (1 + 1e-3 * random.standard_normal(np.shape(value)))
              for name, value in ideal_parameters().items()}
    model_bench.write_parameters(tmp_path / "jordac_model.par", values, "tt")
    lines = (tmp_path / "jordac_model.par").read_text().splitlines()
    assert lines[0].startswith("# ") and "tt" in lines[0]
    read = {}
    for line in lines[1:]:
        name, index, value = line.split()
        read.setdefault(name, {})[int(index)] = float(value)
    assert len(lines) == 1 + 2 * 36 + 401 + 7
    for name in ("weight_p", "weight_n", "transfer"):
        assert sorted(read[name]) == list(range(len(values[name])))
        assert [read[name][index] for index in range(len(values[name]))] == pytest.approx(values[name], rel=1e-9)
    for name in ("cf_p", "cf_n", "c_vg", "vod_first", "vod_step", "ugf_hz", "slew"):
        assert read[name] == {0: pytest.approx(values[name], rel=1e-9)}


@pytest.mark.parametrize("change", ["37 and 35 weights", "slew nan", "no slew"])
def test_garbled_parameters_are_not_written(tmp_path, change):
    values = ideal_parameters()
    if change == "37 and 35 weights":
        values["weight_p"] = np.append(values["weight_p"], UNIT)
        values["weight_n"] = values["weight_n"][:-1]
    elif change == "slew nan":
        values["slew"] = float("nan")
    else:
        del values["slew"]
    with pytest.raises(ValueError):
        model_bench.write_parameters(tmp_path / "jordac_model.par", values, "tt")


# MODEL RUN
def compile_model_bench(folder, top):
    """The model and the logic under the Icarus testbench benches/TOP.sv, compiled into FOLDER."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "the model needs Icarus Verilog (iverilog, vvp)"
    program = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", top, "-o", str(program),
                    str(ROOT / f"benches/{top}.sv"), str(ROOT / "rtl/jordac_model.sv"),
                    str(ROOT / "rtl/jordac_logic.sv")], check=True)
    return program


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return compile_model_bench(tmp_path_factory.mktemp("model"), "model_tb")


def run_model(program, folder):
    return subprocess.run(["vvp", "-n", str(program), "+samples=64", "+cycles=3"], cwd=folder,
                          capture_output=True, text=True)


def test_model_reads_ideal_parameters_and_ramps_without_dnl(model, tmp_path):
    values = ideal_parameters()
    model_bench.write_parameters(tmp_path / "jordac_model.par", values, "tt")
    done = run_model(model, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr

    codes, vod = read_record(tmp_path / "model_ramp.rec")
    assert list(codes) == list(range(1024))
    assert model_bench.model_carries(tmp_path / "model_ramp.rec") == pytest.approx(np.zeros(THERMO), abs=1e-5)

    # The gain of 3000 holds the input at vod / 3000 on VG, which takes 0.06% off the span.
    span = 2 * (1023 / 32) * (UNIT / CF) * 1.0 / (1 + values["c_vg"] / CF / GAIN)
    assert vod[-1] - vod[0] == pytest.approx(span, rel=1e-5)
    assert vod[0] == pytest.approx(-span / 2, rel=1e-5)
    assert len(read_record(tmp_path / "model_sine.rec")[0]) == 64


def test_model_refuses_a_parameter_file_short_of_weights(model, tmp_path):
    path = tmp_path / "jordac_model.par"
    model_bench.write_parameters(path, ideal_parameters(), "tt")
    kept = [line for line in path.read_text().splitlines()
            if not (line.startswith("weight_p ") and int(line.split()[1]) >= 30)]
    path.write_text("\n".join(kept) + "\n")
    done = run_model(model, tmp_path)
    assert done.returncode != 0
    assert "holds 474 values, expected 480" in done.stdout + done.stderr


# MULTI-TONE RECORD
def play_multitone(program, folder, values=None, codes=multitone.CODES_FILE):
    model_bench.write_parameters(folder / "jordac_model.par", values or ideal_parameters(), "tt")
    return subprocess.run(["vvp", "-n", str(program), "+samples=64", "+cycles=3", f"+multitone={codes}"], cwd=folder,
                          capture_output=True, text=True)


def test_model_plays_the_multitone_codes_after_their_last_ones(model, tmp_path):
    done = play_multitone(model, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    planned, bins = multitone.read_codes()
    codes, vod = read_record(tmp_path / "model_multitone.rec")
    assert list(codes) == list(planned)

    # With no DNL and a linear OTA the held output is a line through the codes, settled to 1e-6 of a step.
    lsb = (vod[-1] - vod[0]) / (codes[-1] - codes[0])
    assert vod - vod[0] - lsb * (codes - codes[0]) == pytest.approx(np.zeros(256), abs=1e-6)
    result = model_bench.multitone_figures(tmp_path / "model_multitone.rec")
    assert result.spur_dbc < -110
    assert result.ideal_spur_dbc == pytest.approx(-63.52, abs=0.01)
    assert result.worst_gain_error_db < 1e-4 and result.worst_phase_error_deg < 1e-3


def test_multitone_record_follows_the_last_codes_of_its_period(model, tmp_path):
    # At 1 MHz the step decays by 0.03 in a period, so each held output still shows the code before it.
    # The record must match the periodic steady state, which it does only if the last codes lead it.
    values = ideal_parameters()
    fast, slow = tmp_path / "fast", tmp_path / "slow"
    for folder, ugf in ((fast, 15e6), (slow, 1e6)):
        folder.mkdir()
        done = play_multitone(model, folder, {**values, "ugf_hz": ugf, "slew": 1e9})
        assert done.returncode == 0, done.stdout + done.stderr
    _, settled = read_record(fast / "model_multitone.rec")
    _, measured = read_record(slow / "model_multitone.rec")

    tau = values["c_vg"] / CF / (2 * np.pi * 1e6)
    start = settled[-1]
    for _ in range(3):
        expected = []
        for level in settled:
            expected.append(level + (start - level) * np.exp(-998e-9 / tau))
            start = level + (start - level) * np.exp(-1000e-9 / tau)
    assert measured == pytest.approx(expected, abs=1e-5)
    assert abs(measured[0] - settled[0]) > 1e-3


def test_multitone_record_of_other_codes_fails(model, tmp_path):
    done = play_multitone(model, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    path = tmp_path / "model_multitone.rec"
    lines = path.read_text().splitlines()
    index, code, value = lines[100].split()
    lines[100] = f"{index} {int(code) ^ 1} {value}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="codes"):
        model_bench.multitone_figures(path)
    path.unlink()
    with pytest.raises(MeasurementError):
        model_bench.multitone_figures(path)


def test_model_without_its_multitone_codes_fails(model, tmp_path):
    done = play_multitone(model, tmp_path, codes=tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "can't open" in done.stdout + done.stderr


# SETTLING
@pytest.fixture(scope="module")
def settle_model(tmp_path_factory):
    return compile_model_bench(tmp_path_factory.mktemp("settle"), "model_settle_tb")


def settle_readings(program, folder):
    done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    readings = {"rise": [], "fall": []}
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in readings:
            readings[fields[0]].append((float(fields[1]) * 1e-9, float(fields[2])))
    return {name: np.array(values) for name, values in readings.items()}


@pytest.mark.parametrize("slew", [10e6, 200e6])
def test_full_scale_steps_slew_then_settle_with_one_time_constant(settle_model, tmp_path, slew):
    # At 10 V/us the step slews for about 140 ns before 0.19 V remain, and at 200 V/us it never slews.
    values = ideal_parameters()
    values.update(ugf_hz=15e6, slew=slew)
    model_bench.write_parameters(tmp_path / "jordac_model.par", values, "tt")
    readings = settle_readings(settle_model, tmp_path)

    ratio = values["c_vg"] / CF
    tau = ratio / (2 * np.pi * 15e6)
    level = element_weights().sum() / CF / (1 + ratio / GAIN)
    for name, start, end in (("rise", -level, level), ("fall", level, -level)):
        elapsed, measured = readings[name].T
        assert len(elapsed) == 10
        assert measured == pytest.approx(settling(elapsed, start, end, slew, tau), abs=1e-6)
    slewing = (2 * level - slew * tau) / slew
    if slew < 2 * level / tau:
        assert elapsed[0] < slewing - tau and elapsed[-1] > slewing + 3 * tau


# MAJOR CARRIES
def write_ramp(path, weights, baseline=-511.5 * LSB):
    levels = baseline + code_levels(weights[:THERMO], weights[THERMO:], floorplan.read_order())
    path.write_text("".join(f"{code} {code} {level:.9e}\n" for code, level in enumerate(levels)))


def write_dnl_record(path, weights):
    time, vod = make_cases.dnl_record(weights, -511.5 * LSB + 3e-3)
    write_columns(path, time, vod)


def test_model_carries_find_the_heavy_slot(tmp_path):
    weights = np.loadtxt(CASES / "weights_slot7_heavy.txt")
    write_ramp(tmp_path / "model_ramp.rec", weights)
    carries = model_bench.model_carries(tmp_path / "model_ramp.rec")
    step = floorplan.read_order().index(7)
    assert len(carries) == THERMO
    assert carries[step] == pytest.approx(HEAVY_CARRY, abs=1e-6)
    assert np.delete(carries, step) == pytest.approx(np.full(THERMO - 1, 1023 / 1023.5 - 1), abs=1e-6)


@pytest.mark.parametrize("change", ["falling", "half", "swapped codes"])
def test_model_carries_of_a_garbled_ramp_fail(tmp_path, change):
    path = tmp_path / "model_ramp.rec"
    write_ramp(path, np.loadtxt(CASES / "weights_ideal.txt"))
    lines = path.read_text().splitlines()
    if change == "falling":
        lines = [f"{index} {index} {-float(line.split()[2]):.9e}" for index, line in enumerate(lines)]
    elif change == "half":
        lines = lines[:512]
    else:
        lines[40], lines[41] = "40 41 " + lines[41].split()[2], "41 40 " + lines[40].split()[2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        model_bench.model_carries(path)


def test_model_carries_without_a_record_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.model_carries(tmp_path / "model_ramp.rec")


def test_transistor_carries_find_the_heavy_slot(tmp_path):
    write_dnl_record(tmp_path / "dnl.dat", np.loadtxt(CASES / "weights_slot7_heavy.txt"))
    carries = model_bench.transistor_carries(tmp_path / "dnl.dat", floorplan.read_order())
    step = floorplan.read_order().index(7)
    assert carries[step] == pytest.approx(HEAVY_CARRY, abs=1e-6)
    assert np.delete(carries, step) == pytest.approx(np.full(THERMO - 1, 1023 / 1023.5 - 1), abs=1e-6)


def test_transistor_carries_of_a_cut_record_fail(tmp_path):
    shutil.copy(CASES / "dnl_cut_short.dat", tmp_path / "dnl.dat")
    with pytest.raises(MeasurementError):
        model_bench.transistor_carries(tmp_path / "dnl.dat", floorplan.read_order())


def test_transistor_carries_without_a_record_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.transistor_carries(tmp_path / "dnl.dat", floorplan.read_order())


# AGREEMENT
def test_model_and_transistors_differ_at_the_planted_count(tmp_path):
    write_ramp(tmp_path / "model_ramp.rec", np.loadtxt(CASES / "weights_slot7_heavy.txt"))
    write_dnl_record(tmp_path / "dnl.dat", np.loadtxt(CASES / "weights_ideal.txt"))
    model = model_bench.model_carries(tmp_path / "model_ramp.rec")
    transistors = model_bench.transistor_carries(tmp_path / "dnl.dat", floorplan.read_order())
    difference, count = model_bench.agreement(model, transistors)
    assert count == floorplan.read_order().index(7) + 1
    assert difference == pytest.approx(HEAVY_CARRY, abs=1e-6)
    assert model_bench.agreement(transistors, transistors) == (0.0, 1)


@pytest.mark.parametrize("first, second, expected", [
    (0.2, -0.35, (0.35, 20)),
    (-0.35, 0.2, (0.35, 5)),
    (-0.2, 0.35, (0.35, 20)),
    (0.35, -0.2, (0.35, 5)),
])
def test_agreement_takes_the_largest_difference_in_either_order(first, second, expected):
    transistors = np.linspace(-0.1, 0.1, THERMO)
    model = transistors.copy()
    model[4] += first
    model[19] += second
    difference, count = model_bench.agreement(model, transistors)
    assert (difference, count) == (pytest.approx(expected[0], abs=1e-12), expected[1])
    assert model_bench.agreement(transistors, model) == (pytest.approx(expected[0], abs=1e-12), expected[1])


@pytest.mark.parametrize("model", [[], np.zeros(30), np.full(THERMO, np.nan)])
def test_agreement_of_garbled_carries_fails(model):
    with pytest.raises(ValueError):
        model_bench.agreement(model, np.zeros(THERMO))


def test_agreement_of_a_single_carry_fails():
    with pytest.raises(ValueError):
        model_bench.agreement([0.1], np.zeros(THERMO))
