import pathlib
import subprocess
import sys

import numpy as np
import pytest

from jordac import spectrum
from jordac.measure import MeasurementError

ROOT = pathlib.Path(__file__).parents[1]
SAMPLES, CYCLES, AMPLITUDE = 8192, 409, 0.72
LSB = 1.6 / 1024


def tone(cycles=CYCLES, harmonics=None, samples=SAMPLES):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    vod = AMPLITUDE * np.sin(phase + 0.3)
    for order, dbc in (harmonics or {}).items():
        vod += AMPLITUDE * 10 ** (dbc / 20) * np.sin(order * phase + 0.1 * order)
    return vod


def record_text(vod):
    codes = np.clip(np.round(511.5 + vod / LSB), 0, 1023).astype(int)
    lines = [f"{index} {code} {value:.9e}" for index, (code, value) in enumerate(zip(codes, vod))]
    return "# index code vod\n" + "\n".join(lines) + "\n"


# FIGURES
def test_one_harmonic_sets_the_sfdr():
    result = spectrum.analyse(tone(harmonics={3: -70}), CYCLES)
    assert result.sfdr_dbc == pytest.approx(70, abs=0.1)
    assert result.spurs[0][:2] == (3 * CYCLES, 3 * CYCLES / SAMPLES)
    assert result.spurs[0].harmonic == 3
    assert result.carrier_v == pytest.approx(AMPLITUDE, rel=1e-6)
    assert result.carrier_dbfs == pytest.approx(20 * np.log10(0.9), abs=1e-3)


@pytest.mark.parametrize("hd2, hd3, worst_bin", [(-75, -68, 3 * CYCLES), (-68, -75, 2 * CYCLES)])
def test_larger_of_two_harmonics_sets_the_sfdr(hd2, hd3, worst_bin):
    result = spectrum.analyse(tone(harmonics={2: hd2, 3: hd3}), CYCLES)
    assert result.sfdr_dbc == pytest.approx(68, abs=0.1)
    assert [spur.bin for spur in result.spurs[:2]] == [worst_bin, 5 * CYCLES - worst_bin]
    assert [spur.dbc for spur in result.spurs[:2]] == pytest.approx([-68, -75], abs=0.1)
    assert result.thd_dbc == pytest.approx(10 * np.log10(10 ** -6.8 + 10 ** -7.5), abs=0.01)


def test_folded_harmonic_is_found_at_its_alias():
    cycles = 1501
    result = spectrum.analyse(tone(cycles, {3: -66}), cycles, fs=1e6)
    assert result.sfdr_dbc == pytest.approx(66, abs=0.1)
    assert result.spurs[0].bin == SAMPLES - 3 * cycles
    assert result.spurs[0].harmonic == 3
    assert result.spurs[0].frequency == pytest.approx((SAMPLES - 3 * cycles) / SAMPLES * 1e6)


def test_dc_is_left_out():
    # 10 mV of offset stands at -34 dBc, above the -70 dBc harmonic.
    result = spectrum.analyse(tone(harmonics={3: -70}) + 0.01, CYCLES)
    assert result.sfdr_dbc == pytest.approx(70, abs=0.1)
    assert result.spurs[0].bin == 3 * CYCLES
    assert all(spur.bin != 0 for spur in result.spurs)


def test_sndr_of_a_tone_in_white_noise():
    noise = AMPLITUDE / np.sqrt(2) * 10 ** (-60 / 20) * np.random.default_rng(7).standard_normal(SAMPLES)
    result = spectrum.analyse(tone() + noise, CYCLES)
    assert result.sndr_db == pytest.approx(60, abs=0.5)
    assert result.sfdr_dbc > result.sndr_db + 20


# IDEAL CODES
def ideal_codes(samples, cycles):
    return np.floor(511.5 + 0.9 * 511.5 * np.sin(2 * np.pi * cycles * np.arange(samples) / samples) + 0.5).astype(int)


@pytest.mark.parametrize("samples, cycles, sfdr, worst_bin", [(8192, 409, 81.88, 1307), (65536, 3273, 83.00, 7671)])
def test_ideal_ten_bit_codes_give_the_quantization_limit(samples, cycles, sfdr, worst_bin):
    result = spectrum.analyse(ideal_codes(samples, cycles), cycles)
    assert result.sfdr_dbc == pytest.approx(sfdr, abs=0.01)
    assert result.spurs[0].bin == worst_bin


# MODEL ERROR
def dac_output(codes, extra=0.0):
    """1.001 LSB a code and 5 mV of offset, plus whatever the circuit adds."""
    return 1.001 * LSB * (codes - 511.5) + 5e-3 + extra


def line(order, dbc, samples=SAMPLES, cycles=CYCLES, phase=0.1):
    return 0.9 * 0.8 * 10 ** (dbc / 20) * np.sin(order * 2 * np.pi * cycles * np.arange(samples) / samples + phase)


def test_error_of_a_dac_with_gain_and_offset_error_alone_is_empty():
    codes = ideal_codes(SAMPLES, CYCLES)
    error = spectrum.error_spectrum(dac_output(codes), codes, CYCLES)
    assert error.gain == pytest.approx(1.001 * LSB, rel=1e-9)
    assert error.offset == pytest.approx(5e-3 - 1.001 * LSB * 511.5, abs=1e-9)
    assert error.spur_dbc < -200


def test_error_spur_of_a_harmonic_the_codes_do_not_hold():
    codes = ideal_codes(SAMPLES, CYCLES)
    error = spectrum.error_spectrum(dac_output(codes, line(3, -95)), codes, CYCLES, fs=1e6)
    assert error.spur_dbc == pytest.approx(-95, abs=0.05)
    assert error.spur_bin == 3 * CYCLES
    assert error.spurs[0].harmonic == 3
    assert error.spurs[0].frequency == pytest.approx(3 * CYCLES / SAMPLES * 1e6)
    assert error.error_dbc == pytest.approx(-95, abs=0.05)


@pytest.mark.parametrize("hd2, hd5, worst_bin", [(-98, -92, 5 * CYCLES), (-92, -98, 2 * CYCLES)])
def test_larger_of_two_error_lines_sets_the_error_spur(hd2, hd5, worst_bin):
    codes = ideal_codes(SAMPLES, CYCLES)
    error = spectrum.error_spectrum(dac_output(codes, line(2, hd2) + line(5, hd5)), codes, CYCLES)
    assert error.spur_dbc == pytest.approx(-92, abs=0.05)
    assert error.spur_bin == worst_bin
    assert [spur.dbc for spur in error.spurs[:2]] == pytest.approx([-92, -98], abs=0.05)


def test_error_at_the_carrier_in_quadrature_counts():
    # A delay puts a line at the carrier that no gain can fit.
    codes = ideal_codes(SAMPLES, CYCLES)
    error = spectrum.error_spectrum(dac_output(codes, line(1, -80, phase=np.pi / 2)), codes, CYCLES)
    assert error.spur_bin == CYCLES
    assert error.spur_dbc == pytest.approx(-80, abs=0.05)


def test_error_is_taken_over_the_output_carrier():
    codes = ideal_codes(SAMPLES, CYCLES)
    halved = 0.5 * dac_output(codes) + line(3, -95)
    assert spectrum.error_spectrum(halved, codes, CYCLES).spur_dbc == pytest.approx(-95 + 6.02, abs=0.05)


@pytest.mark.parametrize("change", ["falling", "short codes", "one code", "off bin"])
def test_error_of_a_garbled_record_fails(change):
    codes = ideal_codes(SAMPLES, CYCLES)
    vod = dac_output(codes)
    if change == "falling":
        vod = -vod
    elif change == "short codes":
        codes = codes[:-1]
    elif change == "one code":
        codes = np.full(SAMPLES, 512)
    else:
        vod = tone(409.3)
    with pytest.raises(MeasurementError):
        spectrum.error_spectrum(vod, codes, CYCLES)


# NOT COHERENT
@pytest.mark.parametrize("cycles", [409.3, 409.001, 411])
def test_tone_off_its_bin_fails(cycles):
    with pytest.raises(MeasurementError):
        spectrum.analyse(tone(cycles, {3: -70}), CYCLES)


@pytest.mark.parametrize("cycles, samples", [(410, 8192), (409, 8190), (2731, 8192)])
def test_cycles_that_repeat_codes_or_put_a_harmonic_beside_the_carrier_fail(cycles, samples):
    with pytest.raises(MeasurementError):
        spectrum.analyse(tone(cycles, samples=samples), cycles)


# RECORDS
def test_record_reads_back(tmp_path):
    vod = tone(samples=256, cycles=13)
    (tmp_path / "sine.txt").write_text(record_text(vod))
    codes, values = spectrum.read_record(tmp_path / "sine.txt")
    assert values == pytest.approx(vod, abs=1e-9)
    assert codes[0] == round(511.5 + vod[0] / LSB)


@pytest.mark.parametrize("change", ["short line", "word", "skipped index", "empty", "63 samples"])
def test_garbled_record_fails(tmp_path, change):
    lines = record_text(tone(samples=256, cycles=13)).splitlines()
    if change == "short line":
        lines[100] = "99 512"
    elif change == "word":
        lines[100] = "99 512 high"
    elif change == "skipped index":
        del lines[100]
    elif change == "empty":
        lines = lines[:1]
    else:
        lines = lines[:64]
    (tmp_path / "sine.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        spectrum.read_record(tmp_path / "sine.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        spectrum.read_record(tmp_path / "absent.txt")


# COMMAND LINE
def run(path, *options):
    return subprocess.run([sys.executable, "-m", "jordac.spectrum", str(path), *options], capture_output=True,
                          text=True, env={"PYTHONPATH": str(ROOT / "python")})


def test_command_prints_the_figures(tmp_path):
    (tmp_path / "sine.txt").write_text(record_text(tone(harmonics={3: -70})))
    done = run(tmp_path / "sine.txt", "--cycles", "409", "--fs", "1e6", "--prefix", "model.")
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#"))
    assert sorted(figures) == ["model.error_spur_bin", "model.error_spur_dbc", "model.ideal_sfdr_dbc",
                               "model.sfdr_dbc", "model.sndr_db"]
    assert float(figures["model.sfdr_dbc"]) == pytest.approx(70, abs=0.1)
    assert float(figures["model.ideal_sfdr_dbc"]) == pytest.approx(70, abs=0.5)
    assert float(figures["model.error_spur_dbc"]) < -75
    assert "# spur bin 1227 at 149780 Hz: -70.00 dBc, harmonic 3" in done.stdout
    assert "# error spur bin " in done.stdout


def test_command_fails_on_a_garbled_record(tmp_path):
    lines = record_text(tone()).splitlines()
    lines[301] += " 0.0"
    text = "\n".join(lines) + "\n"
    (tmp_path / "sine.txt").write_text(text)
    done = run(tmp_path / "sine.txt", "--cycles", "409")
    assert done.returncode != 0
    assert done.stdout.startswith("ERROR:")
