"""SFDR, SNDR and the largest spurs of the model's coherent sine record, beside those of its ideal codes,
and the spectrum of the model's error against those codes."""

import argparse
import math
import operator
import pathlib
import sys
from dataclasses import dataclass
from typing import NamedTuple, Optional

import numpy as np

from .measure import CODES, MeasurementError

FULL_SCALE_V = 1.6             # differential span, peak to peak
MIN_SAMPLES = 64
LEAKAGE_LIMIT_DB = 20.0        # carrier neighbours over the mean floor bin
FLOOR_LIMIT_DBC = -160.0       # lowest floor the leakage is held to
SPURS = 5


class Spur(NamedTuple):
    bin: int
    frequency: float           # in Hz given fs, else a fraction of fs
    dbc: float
    harmonic: Optional[int]    # order, or None off the harmonics


@dataclass(frozen=True)
class Spectrum:
    samples: int
    cycles: int
    carrier_v: float           # peak, differential
    carrier_dbfs: float
    sfdr_dbc: float
    sndr_db: float
    thd_dbc: float
    spurs: list                # largest first


@dataclass(frozen=True)
class ErrorSpectrum:
    gain: float                # fitted output per code, V
    offset: float              # fitted output at code 0, V
    spur_dbc: float            # largest error bin over the carrier
    spur_bin: int
    error_dbc: float           # whole error power over the carrier
    spurs: list                # largest first


def read_record(path):
    """Codes and held outputs of a record of `index code vod` lines, the index counting from 0."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None

    codes, vod = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            index, code, value = int(fields[0]), int(fields[1]), float(fields[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: expected `index code vod`, found {line!r}") from None
        if index != len(codes):
            raise MeasurementError(f"{path}:{number}: index {index} where {len(codes)} is due")
        if not 0 <= code < CODES or not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: code {code} or output {value} out of range")
        codes.append(code)
        vod.append(value)

    if not codes:
        raise MeasurementError(f"{path} holds no samples")
    if len(codes) < MIN_SAMPLES:
        raise MeasurementError(f"{path} holds {len(codes)} samples, fewer than {MIN_SAMPLES}")
    return np.array(codes), np.array(vod)


def folded(frequency_bin, samples):
    frequency_bin %= samples
    return min(frequency_bin, samples - frequency_bin)


def db(ratio):
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(ratio))


def one_sided_power(values):
    """Power per bin of a record of even length, DC left out."""
    samples = len(values)
    power = np.abs(np.fft.rfft(values)) ** 2 / samples ** 2
    power[1:samples // 2] *= 2
    power[0] = 0.0
    return power


def largest_spurs(power, carrier, harmonic_bins, fs, count):
    samples = 2 * (power.size - 1)
    ranked = np.argsort(power[1:])[::-1][:count] + 1
    scale = fs if fs is not None else 1.0
    return [Spur(int(frequency_bin), float(frequency_bin / samples * scale), db(power[frequency_bin] / carrier),
                 harmonic_bins.get(int(frequency_bin))) for frequency_bin in ranked]


def checked_record(vod, cycles, harmonics, fs):
    """The record as floats, and its harmonics' bins, once it can hold a coherent tone."""
    vod = np.asarray(vod, float)
    samples = vod.size
    if vod.ndim != 1 or samples < MIN_SAMPLES or not np.all(np.isfinite(vod)):
        raise MeasurementError(f"need a finite record of at least {MIN_SAMPLES} samples")
    if samples & (samples - 1):
        raise MeasurementError(f"{samples} samples is not a power of two")
    try:
        cycles = operator.index(cycles)
    except TypeError:
        raise MeasurementError(f"cycles must be a whole number, not {cycles!r}") from None
    if not 0 < cycles < samples // 2:
        raise MeasurementError(f"{cycles} cycles is outside 1 to {samples // 2 - 1}")
    if math.gcd(cycles, samples) != 1:
        raise MeasurementError(f"{cycles} cycles shares a factor with {samples} samples, so codes repeat")
    if not 2 <= harmonics <= samples // 4:
        raise MeasurementError(f"harmonics up to {harmonics} is outside 2 to {samples // 4}")
    if fs is not None and not fs > 0:
        raise MeasurementError(f"sample rate {fs} is not positive")

    harmonic_bins = {folded(order * cycles, samples): order for order in range(2, harmonics + 1)}
    for frequency_bin, order in harmonic_bins.items():
        if abs(frequency_bin - cycles) <= 1:
            raise MeasurementError(f"harmonic {order} of {cycles} cycles folds onto bin {frequency_bin}, next to the carrier")
    return vod, cycles, harmonic_bins


def analyse(vod, cycles, harmonics=9, fs=None, spurs=SPURS):
    """Spectrum of a tone of exactly `cycles` cycles in the record, rectangular window, DC left out."""
    vod, cycles, harmonic_bins = checked_record(vod, cycles, harmonics, fs)
    samples = vod.size
    power = one_sided_power(vod)

    # Coherence
    largest = int(np.argmax(power))
    if largest != cycles:
        raise MeasurementError(f"the largest bin is {largest}, not the carrier at {cycles}")
    carrier = power[cycles]
    neighbours = [frequency_bin for frequency_bin in (cycles - 1, cycles + 1) if frequency_bin > 0]
    rest = np.ones(power.size, bool)
    rest[[0, cycles, *neighbours, *harmonic_bins]] = False
    # An off-bin tone spreads into the bins beside it, which then stand out of the floor. The limit is
    # taken from the floor, not the carrier, because 10-bit quantization alone puts each floor bin of an
    # 8192-sample record near -97 dBc. At the limit, the leakage in such a record is under a tenth of its
    # noise power. A synthetic record has a floor of rounding errors, so that floor is raised to -160 dBc.
    floor = max(power[rest].mean(), carrier * 10 ** (FLOOR_LIMIT_DBC / 10))
    if power[neighbours].mean() > 10 ** (LEAKAGE_LIMIT_DB / 10) * floor:
        raise MeasurementError(f"the carrier leaks into bins {neighbours} "
                               f"({db(power[neighbours].max() / carrier):.1f} dBc), so the tone is not on bin {cycles}")

    # Figures
    others = power.copy()
    others[cycles] = 0.0
    amplitude = math.sqrt(2 * carrier)
    return Spectrum(
        samples=samples,
        cycles=cycles,
        carrier_v=amplitude,
        carrier_dbfs=20 * math.log10(amplitude / (FULL_SCALE_V / 2)),
        sfdr_dbc=db(carrier / others.max()),
        sndr_db=db(carrier / others.sum()),
        thd_dbc=db(power[list(harmonic_bins)].sum() / carrier),
        spurs=largest_spurs(others, carrier, harmonic_bins, fs, spurs),
    )


def fit_gain_offset(codes, vod):
    """Least-squares gain (V per code) and offset of the output against its codes."""
    (gain, offset), *_ = np.linalg.lstsq(np.column_stack([codes, np.ones_like(codes)]), vod, rcond=None)
    if not gain > 0:
        raise MeasurementError(f"the output falls as the code rises (fitted gain {gain:.4g} V per code)")
    return gain, offset


def error_spectrum(vod, codes, cycles, harmonics=9, fs=None, spurs=SPURS):
    """Spectrum of the output less a least-squares line through its codes, over the output's carrier.
    The fit takes out the span's gain error and the offset, which would otherwise stand at the carrier
    and at DC, so what remains is what the circuit adds to the ideal codes. Every bin counts, the
    carrier's included."""
    result = analyse(vod, cycles, harmonics, fs)
    _, _, harmonic_bins = checked_record(vod, cycles, harmonics, fs)
    codes = np.asarray(codes)
    if codes.shape != (result.samples,) or not np.all(np.isfinite(codes)):
        raise MeasurementError(f"need one finite code for each of the {result.samples} outputs")
    if np.ptp(codes) == 0:
        raise MeasurementError("every code is the same, so no gain can be fitted")

    vod = np.asarray(vod, float)
    codes = codes.astype(float)
    gain, offset = fit_gain_offset(codes, vod)
    power = one_sided_power(vod - (gain * codes + offset))
    carrier = 0.5 * result.carrier_v ** 2
    spur_bin = int(np.argmax(power))
    return ErrorSpectrum(
        gain=float(gain),
        offset=float(offset),
        spur_dbc=db(power[spur_bin] / carrier),
        spur_bin=spur_bin,
        error_dbc=db(power.sum() / carrier),
        spurs=largest_spurs(power, carrier, harmonic_bins, fs, spurs),
    )


def spur_line(spur, unit=" Hz", label="spur"):
    order = f", harmonic {spur.harmonic}" if spur.harmonic else ""
    return f"# {label} bin {spur.bin} at {spur.frequency:.6g}{unit}: {spur.dbc:.2f} dBc{order}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jordac.spectrum", description="SFDR and SNDR of a coherent sine record")
    parser.add_argument("record", type=pathlib.Path)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--fs", type=float, help="sample rate in Hz, else frequencies are fractions of fs")
    parser.add_argument("--harmonics", type=int, default=9)
    parser.add_argument("--prefix", default="", help="put before each figure name, for example model.")
    args = parser.parse_args(argv)

    try:
        codes, vod = read_record(args.record)
        result = analyse(vod, args.cycles, args.harmonics, args.fs)
        ideal = analyse(codes, args.cycles, args.harmonics, args.fs)
        error = error_spectrum(vod, codes, args.cycles, args.harmonics, args.fs)
    except MeasurementError as failure:
        print(f"ERROR: spectrum: {failure}")
        return 1

    unit = " Hz" if args.fs else " fs"
    print(f"{args.prefix}sfdr_dbc = {result.sfdr_dbc:.6g}")
    print(f"{args.prefix}sndr_db = {result.sndr_db:.6g}")
    print(f"{args.prefix}ideal_sfdr_dbc = {ideal.sfdr_dbc:.6g}")
    print(f"{args.prefix}error_spur_dbc = {error.spur_dbc:.6g}")
    print(f"{args.prefix}error_spur_bin = {error.spur_bin}")
    print(f"# carrier bin {result.cycles} of {result.samples}: {result.carrier_v:.6g} V peak, {result.carrier_dbfs:.3f} dBFS")
    print(f"# thd_dbc {result.thd_dbc:.2f} over harmonics 2 to {args.harmonics}")
    for spur in result.spurs:
        print(spur_line(spur, unit))
    for spur in error.spurs:
        print(spur_line(spur, unit, "error spur"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
