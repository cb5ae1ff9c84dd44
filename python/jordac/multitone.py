"""Multi-tone excitation on a 256-sample grid: the tone plan, its codes, and the error spectrum of a record."""

import argparse
import itertools
import math
import pathlib
import sys
from dataclasses import dataclass, field

import numpy as np

from .measure import CODES, MeasurementError
from .spectrum import db, fit_gain_offset, folded, one_sided_power, read_record

SAMPLES = 256
SAMPLE_RATE = 1e6
TONES = 5
FIRST_BIN = 3
LAST_BIN = 51                  # about 200 kHz
LAST_BIN_RANGE = range(47, 56)
PEAK = 0.9                     # of half the code range, about midscale
MIDSCALE = (CODES - 1) / 2
LEAKAGE_LIMIT_DB = 15.0        # both neighbours of a tone over the median floor bin
FLOOR_LIMIT_DBC = -160.0
TONE_MARGIN_DB = 20.0          # every tone over every other bin
CODES_FILE = pathlib.Path(__file__).resolve().parents[2] / "benches" / "multitone_codes.txt"


# PRODUCTS

def product_terms(count):
    """Coefficients of every second- and third-order product of count tones, one row each. Terms that
    cancel to a lone tone (a + b - b) are left out."""
    rows = set()
    for order in (2, 3):
        for indices in itertools.combinations_with_replacement(range(count), order):
            for signs in itertools.product((1, -1), repeat=order - 1):
                row = [0] * count
                for index, sign in zip(indices, (1, *signs)):
                    row[index] += sign
                if sum(map(abs, row)) > 1:
                    rows.add(tuple(row))
    return np.array(sorted(rows, key=lambda row: (sum(map(abs, row)), [-value for value in row])))


def product_name(row, total, samples):
    terms = [(count, index) for index, count in enumerate(row) if count]
    if total < 0:
        terms = [(-count, index) for count, index in terms]
    terms.sort(key=lambda term: -term[0])
    text = ""
    for count, index in terms:
        size = f"{abs(count)}" if abs(count) > 1 else ""
        text += (" + " if count > 0 else " - ") + f"{size}f{index + 1}"
    text = text[3:] if text.startswith(" + ") else "-" + text[3:]
    return text + (", folded" if abs(total) > samples // 2 else "")


def products(bins, samples=SAMPLES):
    """{bin: name} of every second- and third-order product of the tones, folded about fs/2, DC left out.
    Where several products share a bin the lowest order names it."""
    bins = np.array(bins, int)
    rows = product_terms(len(bins))
    totals = rows @ bins
    found = {}
    for row, total in zip(rows, totals):
        frequency_bin = folded(int(total), samples)
        if frequency_bin and frequency_bin not in found:
            found[frequency_bin] = product_name(row, int(total), samples)
    return dict(sorted(found.items()))


def collisions(bins, samples=SAMPLES):
    """Products that land on a tone, as {bin: name}."""
    return {frequency_bin: text for frequency_bin, text in products(bins, samples).items() if frequency_bin in bins}


def collides(bins, rows, samples=SAMPLES):
    totals = np.abs(rows @ np.array(bins)) % samples
    return bool(np.isin(np.minimum(totals, samples - totals), bins).any())


def check_bins(bins, samples=SAMPLES):
    bins = [int(value) for value in bins]
    if len(bins) != TONES or len(set(bins)) != TONES or bins != sorted(bins):
        raise MeasurementError(f"need {TONES} different tone bins in rising order, not {bins}")
    if bins[0] < 1 or bins[-1] >= samples // 2:
        raise MeasurementError(f"tone bins {bins} leave 1 to {samples // 2 - 1}")
    hits = collisions(bins, samples)
    if hits:
        raise MeasurementError("products land on tones: "
                               + ", ".join(f"{text} on bin {frequency_bin}" for frequency_bin, text in hits.items()))
    return bins


def choose_bins():
    """Tone bins from FIRST_BIN to near LAST_BIN, closest to an even spread in log frequency, with no
    product on a tone."""
    targets = FIRST_BIN * (LAST_BIN / FIRST_BIN) ** (np.arange(TONES) / (TONES - 1))
    best = None
    rows = product_terms(TONES)
    inner = [range(math.floor(0.8 * target), math.ceil(1.2 * target) + 1) for target in targets[1:-1]]
    for middle in itertools.product(*inner):
        for last in LAST_BIN_RANGE:
            bins = [FIRST_BIN, *middle, last]
            if bins != sorted(set(bins)) or collides(bins, rows):
                continue
            cost = sum(math.log(value / target) ** 2 for value, target in zip(bins, [*targets[:-1], LAST_BIN]))
            if best is None or cost < best[0]:
                best = (cost, bins)
    if best is None:
        raise MeasurementError("no tone plan keeps every product off the tones")
    return best[1]


# PLAN

@dataclass(frozen=True)
class Plan:
    bins: list
    phases: np.ndarray         # rad, of cosines
    amplitude: float           # of each tone, codes
    crest: float               # peak over rms of the sampled sum
    codes: np.ndarray

    @property
    def frequencies(self):
        return [frequency_bin * SAMPLE_RATE / SAMPLES for frequency_bin in self.bins]


def schroeder_phases(count):
    index = np.arange(1, count + 1)
    return np.mod(-np.pi * index * (index - 1) / count + np.pi, 2 * np.pi) - np.pi


def make_plan(bins=None):
    bins = check_bins(choose_bins() if bins is None else bins)
    phases = schroeder_phases(TONES)
    sample = np.arange(SAMPLES)
    wave = np.cos(2 * np.pi * np.outer(sample, bins) / SAMPLES + phases).sum(axis=1)
    amplitude = PEAK * MIDSCALE / np.abs(wave).max()
    codes = np.floor(MIDSCALE + amplitude * wave + 0.5).astype(int)
    return Plan(bins=bins, phases=phases, amplitude=float(amplitude),
                crest=float(np.abs(wave).max() / np.sqrt(np.mean(wave ** 2))), codes=codes)


def codes_text(plan):
    lines = [
        f"# Multi-tone record of {SAMPLES} codes at {SAMPLE_RATE / 1e6:g} MS/s, generated by "
        "`python -m jordac.multitone`; edit the generator.",
        "# bins " + " ".join(str(value) for value in plan.bins),
        "# phases_deg " + " ".join(f"{value:.4f}" for value in np.degrees(plan.phases)),
        f"# amplitude_codes {plan.amplitude:.6f} crest {plan.crest:.6f}",
        "# index code",
    ]
    lines += [f"{index} {code}" for index, code in enumerate(plan.codes)]
    return "\n".join(lines) + "\n"


def read_codes(path=CODES_FILE):
    """The codes and tone bins of a codes file."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    codes, bins = [], None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("# bins "):
            try:
                bins = [int(value) for value in line.split()[2:]]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: garbled tone bins {line!r}") from None
            continue
        if line.startswith("#") or not line.strip():
            continue
        try:
            index, code = (int(value) for value in line.split())
        except ValueError:
            raise MeasurementError(f"{path}:{number}: expected `index code`, found {line!r}") from None
        if index != len(codes) or not 0 <= code < CODES:
            raise MeasurementError(f"{path}:{number}: index {index} or code {code} out of place")
        codes.append(code)
    if len(codes) != SAMPLES or bins is None:
        raise MeasurementError(f"{path} holds {len(codes)} codes{'' if bins else ' and no tone bins'}, "
                               f"expected {SAMPLES} and the bins")
    return np.array(codes), check_bins(bins)


# MEASUREMENT

@dataclass(frozen=True)
class Result:
    bins: list
    gain: float                # fitted output per code, V
    offset: float              # fitted output at code 0, V
    tone_amplitude: np.ndarray  # output, peak V at each tone
    tone_phase_deg: np.ndarray
    gain_error_db: np.ndarray  # each tone against the fitted ideal codes
    phase_error_deg: np.ndarray
    spur_dbc: float            # worst error bin at a product, over the smallest tone
    spur_bin: int
    ideal_spur_dbc: float      # ideal codes' worst bin off the tones, over their smallest tone
    ideal_spur_bin: int
    error: dict = field(repr=False)  # {bin: complex error amplitude over the smallest tone} at tones and products
    products: dict = field(repr=False)

    @property
    def worst_gain_error_db(self):
        return float(np.abs(self.gain_error_db).max())

    @property
    def worst_phase_error_deg(self):
        return float(np.abs(self.phase_error_deg).max())


def checked(values, name):
    values = np.asarray(values, float)
    if values.shape != (SAMPLES,) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"need {SAMPLES} finite {name}, found {values.size}")
    return values


def check_coherent(values, bins, name):
    """No tone leaks into the bins on both sides of it, and every tone stands clear of every other bin."""
    power = one_sided_power(values)
    tones = power[bins]
    others = np.ones(power.size, bool)
    others[0] = False
    others[bins] = False
    quiet = others.copy()
    for frequency_bin in bins:
        quiet[[frequency_bin - 1, frequency_bin + 1]] = False
    # An off-grid tone spreads to both sides of its bin, while a distortion product lands on one side only.
    floor = max(float(np.median(power[quiet])), tones.max() * 10 ** (FLOOR_LIMIT_DBC / 10))
    leaking = [frequency_bin for frequency_bin in bins
               if min(power[frequency_bin - 1], power[frequency_bin + 1]) > 10 ** (LEAKAGE_LIMIT_DB / 10) * floor]
    if leaking:
        raise MeasurementError(f"the {name} leak from the tones at bins {leaking} into their neighbours, "
                               f"so the record is not coherent on {SAMPLES} samples")
    if not tones.min() > 10 ** (TONE_MARGIN_DB / 10) * power[others].max():
        raise MeasurementError(f"the {name} do not hold the tones at bins {bins} above every other bin")


def measure(codes, vod, bins):
    """Figures of a record of held outputs against its codes for the tones at bins."""
    bins = check_bins(bins)
    codes, vod = checked(codes, "codes"), checked(vod, "outputs")
    check_coherent(codes, bins, "codes")
    check_coherent(vod, bins, "outputs")

    gain, offset = fit_gain_offset(codes, vod)

    output = np.fft.rfft(vod) * 2 / SAMPLES
    ideal = np.fft.rfft(codes) * 2 / SAMPLES
    error = np.fft.rfft(vod - (gain * codes + offset)) * 2 / SAMPLES
    smallest = np.abs(output[bins]).min()
    ratio = output[bins] / (gain * ideal[bins])

    product_bins = products(bins)
    spur_bin = max(product_bins, key=lambda frequency_bin: abs(error[frequency_bin]))
    code_power = one_sided_power(codes)
    code_power[bins] = 0.0
    ideal_bin = int(np.argmax(code_power))
    return Result(
        bins=bins,
        gain=float(gain),
        offset=float(offset),
        tone_amplitude=np.abs(output[bins]),
        tone_phase_deg=np.degrees(np.angle(output[bins])),
        gain_error_db=20 * np.log10(np.abs(ratio)),
        phase_error_deg=np.degrees(np.angle(ratio)),
        spur_dbc=db(abs(error[spur_bin]) ** 2 / smallest ** 2),
        spur_bin=int(spur_bin),
        ideal_spur_dbc=db(code_power[ideal_bin] / one_sided_power(codes)[bins].min()),
        ideal_spur_bin=ideal_bin,
        error={frequency_bin: complex(error[frequency_bin] / smallest)
               for frequency_bin in sorted([*bins, *product_bins])},
        products=product_bins,
    )


def figures(result, prefix="multitone_"):
    return {
        f"{prefix}spur_dbc": result.spur_dbc,
        f"{prefix}spur_bin": result.spur_bin,
        f"{prefix}ideal_spur_dbc": result.ideal_spur_dbc,
        f"{prefix}gain_error_db": result.worst_gain_error_db,
        f"{prefix}phase_error_deg": result.worst_phase_error_deg,
    }


def detail_lines(result, label="multitone"):
    """Comment lines of each tone and of the largest error bins at products."""
    lines = []
    for index, frequency_bin in enumerate(result.bins):
        lines.append(f"# {label} tone {index + 1} bin {frequency_bin} at {frequency_bin * SAMPLE_RATE / SAMPLES:.6g} Hz: "
                     f"{result.tone_amplitude[index]:.6g} V peak, {result.tone_phase_deg[index]:.3f} deg, "
                     f"gain error {result.gain_error_db[index]:+.4f} dB, phase error {result.phase_error_deg[index]:+.4f} deg")
    ranked = sorted(result.products, key=lambda frequency_bin: -abs(result.error[frequency_bin]))
    for frequency_bin in ranked[:5]:
        lines.append(f"# {label} error bin {frequency_bin} ({result.products[frequency_bin]}): "
                     f"{db(abs(result.error[frequency_bin]) ** 2):.2f} dBc")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jordac.multitone",
                                     description="write the multi-tone codes, or measure a record of them")
    parser.add_argument("record", nargs="?", type=pathlib.Path, help="`index code vod` lines of a record")
    parser.add_argument("--codes", type=pathlib.Path, default=CODES_FILE)
    args = parser.parse_args(argv)

    try:
        if args.record is None:
            args.codes.write_text(codes_text(make_plan()))
            return 0
        planned, bins = read_codes(args.codes)
        codes, vod = read_record(args.record)
        if not np.array_equal(codes, planned):
            raise MeasurementError(f"{args.record} does not hold the codes of {args.codes}")
        result = measure(codes, vod, bins)
    except MeasurementError as failure:
        print(f"ERROR: multitone: {failure}")
        return 1
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    print("\n".join(detail_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
