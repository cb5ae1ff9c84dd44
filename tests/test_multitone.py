import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from jordac import floorplan, multitone, multitone_bench, multitone_record, spectrum
from jordac.measure import LSB_BITS, THERMO, MeasurementError

ROOT = pathlib.Path(__file__).parents[1]
SAMPLES = multitone.SAMPLES
LSB = 1.6 / 1024
GAIN = 1.002 * LSB
OFFSET = 4e-3 - GAIN * 511.5


@pytest.fixture(scope="module")
def plan():
    return multitone.make_plan()


def held(codes, extra=0.0):
    return GAIN * np.asarray(codes, float) + OFFSET + extra


def tone_spectrum(codes):
    return np.fft.rfft(np.asarray(codes, float)) * 2 / SAMPLES


def wave(frequency_bin, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency_bin * np.arange(SAMPLES) / SAMPLES + phase)


def with_tones(codes, responses):
    """The held output with tone k's complex amplitude multiplied by responses[k]."""
    spectrum = tone_spectrum(codes)
    extra = np.zeros(SAMPLES)
    for frequency_bin, response in responses.items():
        change = (response - 1) * GAIN * spectrum[frequency_bin]
        extra += wave(frequency_bin, abs(change), np.angle(change))
    return held(codes, extra)


# PLAN
def test_plan_runs_from_bin_3_to_bin_51_with_schroeder_phases(plan):
    assert plan.bins == [3, 7, 12, 25, 51]
    assert plan.frequencies[0] == pytest.approx(11718.75) and plan.frequencies[-1] == pytest.approx(199218.75)
    assert np.degrees(plan.phases) == pytest.approx([0, -72, 144, -72, 0], abs=1e-9)
    assert plan.codes.shape == (SAMPLES,)
    assert np.abs(plan.codes - 511.5).max() == pytest.approx(0.9 * 511.5, abs=0.5)
    assert plan.crest == pytest.approx(2.642, abs=1e-3)


def test_planned_codes_hold_each_tone_at_its_amplitude_and_phase(plan):
    spectrum = tone_spectrum(plan.codes)
    assert np.abs(spectrum[plan.bins]) == pytest.approx(np.full(5, plan.amplitude), rel=2e-3)
    assert np.angle(spectrum[plan.bins]) == pytest.approx(plan.phases, abs=2e-3)


def test_codes_file_is_the_generator_output(plan):
    assert multitone.CODES_FILE.read_text() == multitone.codes_text(plan)
    codes, bins = multitone.read_codes()
    assert list(codes) == list(plan.codes)
    assert bins == plan.bins


def test_no_product_lands_on_a_tone(plan):
    products = multitone.products(plan.bins)
    assert not set(products) & set(plan.bins)
    assert multitone.collisions(plan.bins) == {}
    assert products[6] == "2f1"
    assert products[19] == "f2 + f3"
    assert products[41] == "f5 - f1 - f2"
    assert products[103] == "3f5, folded"
    assert 0 not in products and max(products) <= SAMPLES // 2


@pytest.mark.parametrize("bins, bad_bin, product", [
    ([3, 6, 12, 25, 51], 6, "2f1"),
    ([3, 7, 10, 25, 51], 10, "f1 + f2"),
    ([3, 7, 12, 22, 51], 22, "f1 + f2 + f3"),
    ([3, 7, 12, 25, 64], 64, "3f5, folded"),
])
def test_plan_with_a_product_on_a_tone_is_rejected(bins, bad_bin, product):
    assert multitone.collisions(bins)[bad_bin] == product
    with pytest.raises(MeasurementError, match=f"on bin {bad_bin}"):
        multitone.make_plan(bins)


@pytest.mark.parametrize("bins", [[3, 7, 12, 25], [3, 7, 7, 25, 51], [7, 3, 12, 25, 51], [3, 7, 12, 25, 128]])
def test_plan_of_the_wrong_tones_is_rejected(bins):
    with pytest.raises(MeasurementError):
        multitone.check_bins(bins)


# TONES
def test_tones_of_known_amplitude_and_phase_read_back(plan):
    amplitudes = np.array([0.10, 0.12, 0.14, 0.16, 0.18])
    phases = plan.phases + np.radians([5, -10, 15, -20, 25])
    vod = 3e-3 + sum(wave(frequency_bin, amplitude, phase)
                     for frequency_bin, amplitude, phase in zip(plan.bins, amplitudes, phases))
    result = multitone.measure(plan.codes, vod, plan.bins)
    assert result.tone_amplitude == pytest.approx(amplitudes, abs=1e-12)
    assert result.tone_phase_deg == pytest.approx(np.degrees(phases), abs=1e-9)


def test_gain_and_phase_of_each_tone_against_the_fitted_codes(plan):
    # Tone 2 is 0.4 dB high and tone 5 is 3 degrees late. The other three tones are lowered so that the
    # output keeps the codes' fitted gain, which the errors are taken against.
    power = np.abs(tone_spectrum(plan.codes)[plan.bins]) ** 2
    raised = 10 ** (0.4 / 20) - 1
    late = np.exp(-1j * np.radians(3))
    lowered = 1 - (raised * power[1] + (late.real - 1) * power[4]) / power[[0, 2, 3]].sum()
    responses = dict(zip(plan.bins, [lowered, 1 + raised, lowered, lowered, late]))
    result = multitone.measure(plan.codes, with_tones(plan.codes, responses), plan.bins)
    assert result.gain == pytest.approx(GAIN, rel=1e-9)
    assert result.gain_error_db == pytest.approx([20 * np.log10(lowered), 0.4, 20 * np.log10(lowered),
                                                  20 * np.log10(lowered), 0.0], abs=1e-6)
    assert result.phase_error_deg == pytest.approx([0, 0, 0, 0, -3], abs=1e-6)
    assert result.worst_gain_error_db == pytest.approx(0.4, abs=1e-6)
    assert result.worst_phase_error_deg == pytest.approx(3, abs=1e-6)
    figures = multitone.figures(result)
    assert figures["multitone_gain_error_db"] == pytest.approx(0.4, abs=1e-6)
    assert figures["multitone_phase_error_deg"] == pytest.approx(3, abs=1e-6)


def test_a_dac_with_gain_and_offset_error_alone_has_no_error(plan):
    result = multitone.measure(plan.codes, held(plan.codes), plan.bins)
    assert result.gain == pytest.approx(GAIN, rel=1e-12)
    assert result.offset == pytest.approx(OFFSET, abs=1e-12)
    assert result.spur_dbc < -200
    assert result.worst_gain_error_db < 1e-9 and result.worst_phase_error_deg < 1e-9


def test_ideal_codes_leave_the_quantisation_floor(plan):
    result = multitone.measure(plan.codes, held(plan.codes), plan.bins)
    assert result.ideal_spur_dbc == pytest.approx(-63.52, abs=0.01)
    assert result.ideal_spur_bin == 70
    assert -65 <= result.ideal_spur_dbc <= -59


# PRODUCTS
def smallest_tone(codes, bins):
    return GAIN * np.abs(tone_spectrum(codes)[bins]).min()


def test_planted_product_is_found_at_its_bin(plan):
    vod = held(plan.codes, wave(19, smallest_tone(plan.codes, plan.bins) * 10 ** (-80 / 20), 0.7))
    result = multitone.measure(plan.codes, vod, plan.bins)
    assert result.spur_bin == 19
    assert result.spur_dbc == pytest.approx(-80, abs=0.02)
    assert multitone.detail_lines(result)[5] == "# multitone error bin 19 (f2 + f3): -80.00 dBc"


@pytest.mark.parametrize("first, second, worst_bin", [(-78, -86, 41), (-86, -78, 9)])
def test_larger_of_two_planted_products_sets_the_spur(plan, first, second, worst_bin):
    tone = smallest_tone(plan.codes, plan.bins)
    vod = held(plan.codes, wave(41, tone * 10 ** (first / 20), 1.1) + wave(9, tone * 10 ** (second / 20), -0.4))
    result = multitone.measure(plan.codes, vod, plan.bins)
    assert result.spur_bin == worst_bin
    assert result.spur_dbc == pytest.approx(-78, abs=0.02)
    assert 20 * np.log10(abs(result.error[41])) == pytest.approx(first, abs=0.02)
    assert 20 * np.log10(abs(result.error[9])) == pytest.approx(second, abs=0.02)


def test_spur_is_taken_over_the_smallest_output_tone(plan):
    tone = smallest_tone(plan.codes, plan.bins)
    vod = 0.5 * held(plan.codes) + wave(19, tone * 10 ** (-80 / 20))
    assert multitone.measure(plan.codes, vod, plan.bins).spur_dbc == pytest.approx(-80 + 6.02, abs=0.02)


def test_spur_is_taken_over_the_smallest_of_unequal_tones(plan):
    # Tone 4 is 3 dB low and the others are raised to keep the fitted gain, so the same product stands
    # 3 dB higher against tone 4 than against the codes' smallest tone.
    power = np.abs(tone_spectrum(plan.codes)[plan.bins]) ** 2
    lowered = 10 ** (-3 / 20)
    raised = 1 + (1 - lowered) * power[3] / np.delete(power, 3).sum()
    responses = dict(zip(plan.bins, [raised, raised, raised, lowered, raised]))
    line = 1e-4 * smallest_tone(plan.codes, plan.bins)
    result = multitone.measure(plan.codes, with_tones(plan.codes, responses) + wave(19, line), plan.bins)
    assert result.gain == pytest.approx(GAIN, rel=1e-7)
    assert int(np.argmin(result.tone_amplitude)) == 3
    assert result.spur_dbc == pytest.approx(20 * np.log10(line / result.tone_amplitude[3]), abs=1e-4)
    assert result.spur_dbc == pytest.approx(-77, abs=0.02)


def test_error_off_the_products_is_not_a_spur(plan):
    # Bin 80 is not a product of the plan, so a line there moves no product bin.
    assert 80 not in multitone.products(plan.bins)
    tone = smallest_tone(plan.codes, plan.bins)
    vod = held(plan.codes, wave(80, tone * 10 ** (-60 / 20)) + wave(19, tone * 10 ** (-90 / 20)))
    result = multitone.measure(plan.codes, vod, plan.bins)
    assert result.spur_bin == 19
    assert result.spur_dbc == pytest.approx(-90, abs=0.05)


# RECORDS THAT ARE NOT COHERENT
def off_grid(plan, shift):
    sample = np.arange(SAMPLES)
    return sum(np.cos(2 * np.pi * (frequency_bin + shift) * sample / SAMPLES + phase)
               for frequency_bin, phase in zip(plan.bins, plan.phases))


@pytest.mark.parametrize("shift", [0.3, 0.01, -0.003])
def test_record_off_the_grid_is_refused(plan, shift):
    vod = GAIN * plan.amplitude * off_grid(plan, shift) + 4e-3
    with pytest.raises(MeasurementError, match="not coherent"):
        multitone.measure(plan.codes, vod, plan.bins)
    codes = np.floor(511.5 + plan.amplitude * off_grid(plan, shift) + 0.5)
    with pytest.raises(MeasurementError, match="not coherent"):
        multitone.measure(codes, held(codes), plan.bins)


def test_record_of_another_plan_is_refused(plan):
    sample = np.arange(SAMPLES)
    other = sum(np.cos(2 * np.pi * frequency_bin * sample / SAMPLES + phase)
                for frequency_bin, phase in zip([3, 7, 16, 25, 51], plan.phases))
    codes = np.floor(511.5 + plan.amplitude * other + 0.5)
    with pytest.raises(MeasurementError, match="do not hold the tones"):
        multitone.measure(codes, held(codes), plan.bins)


@pytest.mark.parametrize("samples", [255, 257, 512])
def test_record_of_other_than_256_samples_is_refused(plan, samples):
    codes = np.resize(plan.codes, samples)
    with pytest.raises(MeasurementError, match="need 256 finite codes"):
        multitone.measure(codes, held(codes), plan.bins)


@pytest.mark.parametrize("change", ["falling", "nan", "one code"])
def test_garbled_outputs_are_refused(plan, change):
    codes, vod = plan.codes.copy(), held(plan.codes)
    if change == "falling":
        vod = -vod
    elif change == "nan":
        vod[17] = np.nan
    else:
        codes[:] = 512
    with pytest.raises(MeasurementError):
        multitone.measure(codes, vod, plan.bins)


# FILES
def record_text(codes, vod):
    return "".join(f"{index} {code} {value:.9e}\n" for index, (code, value) in enumerate(zip(codes, vod)))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "jordac.multitone", *map(str, arguments)], capture_output=True,
                          text=True, env={"PYTHONPATH": str(ROOT / "python")})


def test_command_prints_the_figures_of_a_record(plan, tmp_path):
    tone = smallest_tone(plan.codes, plan.bins)
    (tmp_path / "record.rec").write_text(record_text(plan.codes, held(plan.codes, wave(19, tone * 1e-4))))
    done = run(tmp_path / "record.rec")
    assert done.returncode == 0, done.stdout
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#"))
    assert sorted(figures) == ["multitone_gain_error_db", "multitone_ideal_spur_dbc", "multitone_phase_error_deg",
                               "multitone_spur_bin", "multitone_spur_dbc"]
    assert float(figures["multitone_spur_dbc"]) == pytest.approx(-80, abs=0.02)
    assert float(figures["multitone_ideal_spur_dbc"]) == pytest.approx(-63.52, abs=0.01)


def test_command_writes_the_codes_file(plan, tmp_path):
    assert run("--codes", tmp_path / "codes.txt").returncode == 0
    text = (tmp_path / "codes.txt").read_text()
    assert text.startswith("# Multi-tone record of 256 codes at 1 MS/s, generated by `python -m jordac.multitone`")
    assert text == multitone.CODES_FILE.read_text()


@pytest.mark.parametrize("change", ["missing", "short", "word", "other codes"])
def test_command_fails_on_a_missing_or_garbled_record(plan, tmp_path, change):
    lines = record_text(plan.codes, held(plan.codes)).splitlines()
    if change == "short":
        lines = lines[:-1]
    elif change == "word":
        lines[80] = "80 512 high"
    elif change == "other codes":
        code = int(lines[80].split()[1])
        lines[80] = f"80 {code + 1} {lines[80].split()[2]}"
    if change != "missing":
        (tmp_path / "record.rec").write_text("\n".join(lines) + "\n")
    done = run(tmp_path / "record.rec")
    assert done.returncode != 0
    assert done.stdout.startswith("ERROR: multitone:")


@pytest.mark.parametrize("change", ["missing", "no bins", "255 codes", "skipped index", "word", "code 1024"])
def test_missing_or_garbled_codes_file_fails(plan, tmp_path, change):
    path = tmp_path / "codes.txt"
    lines = multitone.codes_text(plan).splitlines()
    body = [index for index, line in enumerate(lines) if not line.startswith("#")]
    if change == "no bins":
        lines = [line for line in lines if not line.startswith("# bins")]
    elif change == "255 codes":
        del lines[body[-1]]
    elif change == "skipped index":
        del lines[body[40]]
    elif change == "word":
        lines[body[40]] = "40 high"
    elif change == "code 1024":
        lines[body[40]] = "40 1024"
    if change != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        multitone.read_codes(path)


# TRANSISTOR SEGMENTS
def test_element_states_follow_the_decoder_order():
    order = floorplan.read_order()
    states = multitone_bench.element_states(3 * 32 + 0b10110, order)
    assert len(states) == THERMO + LSB_BITS
    assert [slot for slot in range(THERMO) if states[slot]] == sorted(order[:3])
    assert states[THERMO:] == [0, 1, 1, 0, 1]
    assert multitone_bench.element_states(1023, order) == [1] * (THERMO + LSB_BITS)
    assert multitone_bench.element_states(0, order) == [0] * (THERMO + LSB_BITS)


def test_segments_play_every_code_once_after_its_predecessors():
    plan = multitone_bench.segments(SAMPLES, 8, 3)
    assert [start for start, _ in plan] == list(range(0, SAMPLES, 32))
    assert plan[0][1][:4] == [253, 254, 255, 0]
    assert plan[3][1][:4] == [93, 94, 95, 96]
    own = [index for _, indices in plan for index in indices[3:]]
    assert own == list(range(SAMPLES))
    with pytest.raises(MeasurementError):
        multitone_bench.segments(SAMPLES, 7, 3)


def pwl_points(text):
    fields = text[text.index("PWL(") + 4:text.rindex(")")].split()
    return np.array([float(value) for value in fields[0::2]]), np.array([1.0 if value == "{vdd}" else float(value)
                                                                         for value in fields[1::2]])


def test_drive_file_holds_each_code_for_a_period(plan):
    order = floorplan.read_order()
    codes = plan.codes[[253, 254, 255, 0, 1, 2]]
    text = multitone_bench.drive_text(codes, order)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    assert len(sources) == 2 + THERMO + LSB_BITS
    assert ".csparam t_stop=6.5e-06" in text
    reads = multitone_bench.PARK_FALL + (np.arange(len(codes)) + 1) * multitone_bench.PERIOD - 2e-9
    for index, code in enumerate(codes):
        states = multitone_bench.element_states(int(code), order)
        names = [f"VTH{slot}" for slot in range(THERMO)] + [f"VLB{bit}" for bit in range(LSB_BITS)]
        for name, state in zip(names, states):
            time, level = pwl_points(sources[name])
            assert np.interp(reads[index], time, level) == state, (name, index)
    time, level = pwl_points(sources["VPARK"])
    assert np.interp([multitone_bench.PARK_FALL - 1e-9, multitone_bench.PARK_FALL + 2e-9], time, level) == \
        pytest.approx([1, 0])


def test_segment_levels_are_read_before_the_next_code():
    # Each code settles with a 100 ns time constant from its edge; the replayed codes are dropped.
    levels = np.array([5.0, 6.0, 7.0, 1.0, 2.0, 3.0])
    period, tau = multitone_bench.PERIOD, 100e-9
    edges = multitone_bench.PARK_FALL + np.arange(len(levels)) * period
    time = np.arange(0, edges[-1] + period + 0.5e-9, 1e-9)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, None)
    previous = np.concatenate([[0.0], levels[:-1]])[index]
    vod = levels[index] + (previous - levels[index]) * np.exp(-np.clip(time - edges[index], 0, None) / tau)
    residual = np.exp(-(period - 2e-9) / tau)
    expected = levels[3:] + (levels[2:-1] - levels[3:]) * residual
    assert multitone_bench.segment_levels(time, vod, len(levels), 3) == pytest.approx(expected, abs=1e-9)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that runs the given shell lines in the segment's folder."""
    def install(lines):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n" + lines + "\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return install


def segment_waveform(path, levels):
    edges = multitone_bench.PARK_FALL + np.arange(len(levels)) * multitone_bench.PERIOD
    time = np.sort(np.concatenate([[0.0], edges + 1e-9, edges + multitone_bench.PERIOD]))
    index = np.clip(np.searchsorted(edges + 1e-9, time, side="right") - 1, 0, None)
    np.savetxt(path, np.column_stack([time, np.asarray(levels)[index]]), fmt="%.12e")


def test_segment_reads_the_levels_of_a_finished_run(plan, tmp_path, fake_ngspice):
    levels = np.linspace(-0.5, 0.5, 11)
    segment_waveform(tmp_path / "levels.dat", levels)
    fake_ngspice(f"cp {tmp_path / 'levels.dat'} multitone.dat; echo 'kick_mv = 6.1e+01'")
    read = multitone_bench.run_segment(tmp_path / "segment_000", "header.spice", "cells.spice",
                                       plan.codes[list(range(253, 256)) + list(range(8))], floorplan.read_order())
    assert read == pytest.approx(levels[3:], abs=1e-12)


HOLDING = """\
import sys
import numpy as np
line = next(line for line in open("multitone_drive.sp") if line.startswith("* codes "))
codes = np.array(line.split()[2:], float)
edges = {park} + np.arange(len(codes)) * {period}
time = np.sort(np.concatenate([[0.0], edges + 1e-9, edges + {period}]))
index = np.clip(np.searchsorted(edges + 1e-9, time, side="right") - 1, 0, None)
np.savetxt("multitone.dat", np.column_stack([time, {gain!r} * codes[index] + {offset!r}]))
print("kick_mv = 6.1e+01")
"""


@pytest.fixture
def holding_ngspice(tmp_path, fake_ngspice, monkeypatch):
    """An ngspice that holds each code of its drive file at GAIN a code for a period, then runs extra."""
    program = tmp_path / "holding.py"
    program.write_text(HOLDING.format(park=multitone_bench.PARK_FALL, period=multitone_bench.PERIOD, gain=GAIN,
                                      offset=OFFSET))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    return lambda extra="": fake_ngspice(f"{sys.executable} {program}\n{extra}")


def test_bench_stitches_the_segments_into_the_record(plan, tmp_path, holding_ngspice, capsys):
    holding_ngspice()
    assert multitone_bench.main(["--no-model", "--jobs", "2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert float(figures["transistor_multitone_spur_dbc"]) < -150
    assert float(figures["transistor_multitone_ideal_spur_dbc"]) == pytest.approx(-63.52, abs=0.01)
    assert float(figures["segments"]) == 8 and float(figures["replay"]) == 3
    codes, vod = spectrum.read_record(tmp_path / "transistor_multitone.rec")
    assert list(codes) == list(plan.codes)
    assert vod == pytest.approx(held(plan.codes), abs=1e-9)


@pytest.mark.parametrize("extra", [
    "exit 1",
    "echo \"ERROR: the OTA's start-up kick rose to 240 mV after PARK fell\"",
    "echo 'Error: measure  kick_running  (MAX) : out of interval'",
    "rm multitone.dat",
])
def test_a_failed_segment_fails_the_bench(holding_ngspice, capsys, extra):
    # One segment fails and the other seven hold their codes.
    holding_ngspice(f'case "$PWD" in *segment_096) {extra};; esac')
    assert multitone_bench.main(["--no-model", "--jobs", "2"]) == 1
    output = capsys.readouterr().out
    assert output.startswith("ERROR: multitone: segment from code 96:")
    assert output.count("segment from code") == 1


# COMPARISON
def test_comparison_finds_the_bin_where_transistors_and_model_differ(plan):
    tone = smallest_tone(plan.codes, plan.bins)
    model = multitone.measure(plan.codes, held(plan.codes, wave(19, tone * 1e-4)), plan.bins)
    transistors = multitone.measure(plan.codes, held(plan.codes, wave(19, tone * 1e-4, np.pi / 2)
                                                     + wave(41, tone * 10 ** -3.5)), plan.bins)
    rows = {row[0]: row[1:] for row in multitone_bench.compare(model, transistors)}
    assert sorted(rows) == sorted([*plan.bins, *multitone.products(plan.bins)])

    # The same size at bin 19 a quarter turn apart differs by 3 dB more than either.
    assert rows[19] == pytest.approx([-80, -80, -80 + 10 * np.log10(2)], abs=0.02)
    assert rows[41][1:] == pytest.approx([-70, -70], abs=0.02)
    assert rows[41][0] < -200
    assert max(rows, key=lambda frequency_bin: rows[frequency_bin][2]) == 41
    assert all(row[2] < -120 for frequency_bin, row in rows.items() if frequency_bin not in (19, 41))


# RECORD PAGE
def write_run(folder, figures, exit_code=0):
    output = folder / "tt" / "spec" / "multitone" / "tt"
    output.mkdir(parents=True)
    lines = [f"{name} = {value}" for name, value in figures.items()]
    lines += ["# model tone 1 bin 3 at 11718.8 Hz: 0.171 V peak, 0.001 deg, gain error -0.0001 dB, phase error +0.0013 deg",
              "# bin 54 model -77.06 transistor -77.08 difference -105.11 dBc"]
    (output / "command.log").write_text("\n".join(lines) + "\n")
    (folder / "tt.log").write_text("date 2026-12-20 16:11\ncommit 465a909\nNot a sign-off. Schematic of jordac_element, "
                                   "jordac_fb, jordac_ota, jordac_clkgen; runs in build/multitone/tt/spec\n"
                                   f"cpu_s 1461.38 16.92\nexit {exit_code}\n")


FIGURES = {f"{side}_multitone_{name}": value for side in ("model", "transistor")
           for name, value in (("spur_dbc", -77.06), ("spur_bin", 54), ("ideal_spur_dbc", -63.52),
                               ("gain_error_db", 0.0009), ("phase_error_deg", 0.004))}
FIGURES.update(multitone_difference_dbc=-105.11, multitone_difference_bin=45, segments=8, replay=3, run_s=1471.5)


def test_record_page_names_the_run_and_its_views(tmp_path):
    write_run(tmp_path, FIGURES)
    page = multitone_record.report(tmp_path, ["tt"])
    assert "| date (UTC) | 2026-12-20 16:11 |" in page
    assert "| commit | 465a909 |" in page
    assert "| view | extracted jordac_array, jordac_bias, schematic jordac_element, jordac_fb, jordac_ota, " \
           "jordac_clkgen;" in page
    assert "| multitone_spur_dbc (bin) | -77.1 (54) | -77.1 (54) |" in page
    assert "| 54 | 210.94 | f1 + f5 | -77.1 | -77.1 | -105.1 |" in page
    assert "| CPU time | 1472 s in the bench's tools, 1478 s with signoff's own work |" in page
    assert page.rstrip().endswith("Every run finished.")


@pytest.mark.parametrize("change", ["exit 1", "no figure", "error line", "no log"])
def test_record_page_records_a_failed_run(tmp_path, change):
    figures = dict(FIGURES)
    if change == "no figure":
        del figures["transistor_multitone_spur_dbc"]
    write_run(tmp_path, figures, 1 if change == "exit 1" else 0)
    if change == "error line":
        with open(tmp_path / "tt" / "spec" / "multitone" / "tt" / "command.log", "a") as log:
            log.write("ERROR: multitone: segment from code 96: ngspice failed (exit 1)\n")
    elif change == "no log":
        (tmp_path / "tt.log").unlink()
    page = multitone_record.report(tmp_path, ["tt"])
    assert "Failed runs: tt (" in page
    assert "The run of " in page

    # A run that printed every figure before it failed keeps its table beside the failure.
    assert ("| multitone_spur_dbc (bin) |" in page) == (change in ("exit 1", "error line"))
