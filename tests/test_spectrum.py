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


def test_sndr_of_a_tone_in_white_noise():
    noise = AMPLITUDE / np.sqrt(2) * 10 ** (-60 / 20) * np.random.default_rng(7).standard_normal(SAMPLES)
    result = spectrum.analyse(tone() + noise, CYCLES)
    assert result.sndr_db == pytest.approx(60, abs=0.5)
    assert result.sfdr_dbc > result.sndr_db + 20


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
    assert sorted(figures) == ["model.sfdr_dbc", "model.sndr_db"]
    assert float(figures["model.sfdr_dbc"]) == pytest.approx(70, abs=0.1)
    assert "# spur bin 1227 at 149780 Hz: -70.00 dBc, harmonic 3" in done.stdout


def test_command_fails_on_a_garbled_record(tmp_path):
    lines = record_text(tone()).splitlines()
    lines[301] += " 0.0"
    text = "\n".join(lines) + "\n"
    (tmp_path / "sine.txt").write_text(text)
    done = run(tmp_path / "sine.txt", "--cycles", "409")
    assert done.returncode != 0
    assert done.stdout.startswith("ERROR:")
