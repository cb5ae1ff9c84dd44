"""Output drift from leakage on the floating VG nodes, and the reset interval that bounds it."""

import argparse
import math
import os
import pathlib
import re
import sys

from .measure import CODES, MeasurementError
from .runtime import run_seconds

FULL_SCALE_V = 1.6             # differential span, peak to peak
LSB_V = FULL_SCALE_V / CODES
MISMATCH = 0.10                # leakage difference between the sides, a fraction of one side's
BUDGET_LSB = 0.5               # differential drift allowed between resets
CF_UNITS = (30, 50)            # plausible CF in thermometer units, 40 drawn
TEMPERATURES = {"_37c": 37, "_85c": 85}

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
HEADER = re.compile(r"^Circuit: \* run at (\w+), \S+ v, (-?[\d.]+) c", re.M)


def _number(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise MeasurementError(f"{name} must be {'positive and ' if positive else ''}finite, not {value}")
    return value


def drift_rate(leakage_a, cf_f, mismatch=MISMATCH, systematic_a=0.0):
    """Differential output drift in V/s. leakage_a is the leakage of one VG node in A (its sign is dropped),
    mismatch the difference between the sides as a fraction of it, and systematic_a a difference in A that
    the held code itself causes, which adds in the worst case."""
    leakage_a = abs(_number(leakage_a, "leakage"))
    cf_f = _number(cf_f, "CF", positive=True)
    mismatch = _number(mismatch, "mismatch")
    systematic_a = abs(_number(systematic_a, "systematic difference"))
    if not 0 <= mismatch <= 1:
        raise MeasurementError(f"mismatch is a fraction between 0 and 1, not {mismatch}")
    return (mismatch * leakage_a + systematic_a) / cf_f


def reset_interval(rate_v_s, budget_v=BUDGET_LSB * LSB_V):
    """Time in s for the differential output to drift by budget_v at rate_v_s."""
    rate_v_s = abs(_number(rate_v_s, "drift rate"))
    budget_v = _number(budget_v, "drift budget", positive=True)
    if rate_v_s == 0:
        raise MeasurementError("a drift rate of zero sets no reset interval")
    return budget_v / rate_v_s


# BENCH FIGURES

def read_run(path):
    """Figures printed by the drift testbench in one run.log, with the run's process and temperature."""
    path = pathlib.Path(path)
    if path.is_dir():
        path = path / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if re.search(r"^(ERROR|Error)\b", text, re.M):
        raise MeasurementError(f"{path} reports an error")
    # ngspice falls back to a short transient from zero when Newton fails, and its end is no operating point.
    if "Transient op started" in text:
        raise MeasurementError(f"an operating point in {path} came from a transient")
    header = HEADER.search(text)
    if not header:
        raise MeasurementError(f"{path} has no corner header")
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found and (found.group(1).startswith("vg_") or found.group(1) in ("cf_pf", "unit_ff", "bridge_share")):
            figures[found.group(1)] = _number(found.group(2), f"{found.group(1)} in {path}")
    return header.group(1), float(header.group(2)), figures


def feedback_units(cf_pf, unit_ff):
    """CF in thermometer units. A figure outside CF_UNITS was read somewhere other than the array's CF,
    such as the off reset gate that CF left when it was drawn in the array."""
    cf_pf = _number(cf_pf, "CF", positive=True)
    unit_ff = _number(unit_ff, "unit", positive=True)
    units = 1e3 * cf_pf / unit_ff
    low, high = CF_UNITS
    if not low <= units <= high:
        raise MeasurementError(f"CF of {cf_pf:.3g} pF is {units:.3g} units of {unit_ff:.3g} fF, outside {low} to "
                               f"{high}: the testbench did not read the array's CF")
    return units


def analyse(process, figures, tag, mismatch=MISMATCH, budget_lsb=BUDGET_LSB):
    """One row of the analysis from the figures printed at one temperature. The mismatch applies to the
    largest leakage over the three output levels, and a full-scale code adds the difference between the
    sides' reset gates at their two output levels."""
    names = [f"vg_leak{tag}_pa", f"vg_leak_low{tag}_pa", f"vg_leak_high{tag}_pa", "cf_pf", "unit_ff"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"figures missing: {', '.join(missing)}")
    middle, low, high, cf_pf, unit_ff = (figures[name] for name in names)
    cf_units = feedback_units(cf_pf, unit_ff)
    leakage_a = 1e-12 * max(abs(middle), abs(low), abs(high))
    systematic_a = 1e-12 * abs(low - high)
    rate = drift_rate(leakage_a, 1e-12 * cf_pf, mismatch, systematic_a)
    return {
        "process": process,
        "leakage_pa": leakage_a * 1e12,
        "mismatch": mismatch,
        "systematic_fa": systematic_a * 1e15,
        "cf_pf": cf_pf,
        "cf_units": cf_units,
        "drift_mv_s": rate * 1e3,
        "drift_lsb_s": rate / LSB_V,
        "interval_s": reset_interval(rate, budget_lsb * LSB_V),
    }


def table(rows, mismatch, budget_lsb):
    lines = [
        f"Analysis with a stated leakage mismatch of {mismatch:.0%} between the sides (the kit has no leakage mismatch).",
        f"The reset interval holds the differential drift within {budget_lsb:g} LSB ({budget_lsb * LSB_V * 1e3:.3g} mV).",
        "",
        "| temperature (C) | process | leakage per VG (pA) | mismatch | full-scale term (fA) | CF (pF) "
        "| drift (mV/s) | drift (LSB/s) | reset interval (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for temperature, row in rows:
        lines.append(f"| {temperature:g} | {row['process']} | {row['leakage_pa']:.3g} | {row['mismatch']:.0%} "
                     f"| {row['systematic_fa']:.2g} | {row['cf_pf']:.3g} | {row['drift_mv_s']:.3g} "
                     f"| {row['drift_lsb_s']:.3g} | {row['interval_s']:.3g} |")
    return "\n".join(lines)


# COMMAND LINE

def post(folder, mismatch=MISMATCH, budget_lsb=BUDGET_LSB):
    """Figures for the testbench's post step: drift and reset interval at 37 C and 85 C, and the run time."""
    process, _, figures = read_run(folder)
    values = {}
    for tag in TEMPERATURES:
        row = analyse(process, figures, tag, mismatch, budget_lsb)
        values[f"drift{tag}_mv_s"] = row["drift_mv_s"]
        values[f"reset_interval{tag}_s"] = row["interval_s"]
    values["cf_units"] = row["cf_units"]
    values["run_s"] = run_seconds(pathlib.Path(folder) / "run.log")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jordac.drift",
                                     description="Drift of the differential output and the reset interval.")
    parser.add_argument("runs", nargs="*", help="run.log of the drift testbench, or its run folder")
    parser.add_argument("--mismatch", type=float, default=MISMATCH, help="leakage difference between the sides, fraction")
    parser.add_argument("--budget-lsb", type=float, default=BUDGET_LSB, help="drift allowed between resets, LSB")
    parser.add_argument("--leak-pa", type=float, help="leakage of one VG in pA, in place of runs")
    parser.add_argument("--cf-pf", type=float, default=2.2, help="CF in pF, with --leak-pa")
    parser.add_argument("--unit-ff", type=float, default=55.0, help="thermometer unit in fF, with --leak-pa")
    parser.add_argument("--temp", type=float, default=85, help="temperature label, with --leak-pa")
    parser.add_argument("--process", default="given", help="process label, with --leak-pa")
    parser.add_argument("--post", action="store_true", help="print figures of the run in SIGNOFF_DIR, for signoff")
    options = parser.parse_args(argv)
    try:
        if options.post:
            folder = options.runs[0] if options.runs else os.environ.get("SIGNOFF_DIR", ".")
            for name, value in post(folder, options.mismatch, options.budget_lsb).items():
                print(f"{name} = {value:.6g}")
            return 0
        rows = []
        if options.leak_pa is not None:
            figures = {"vg_leak_pa": options.leak_pa, "vg_leak_low_pa": options.leak_pa,
                       "vg_leak_high_pa": options.leak_pa, "cf_pf": options.cf_pf, "unit_ff": options.unit_ff}
            rows.append((options.temp, analyse(options.process, figures, "", options.mismatch, options.budget_lsb)))
        for run in options.runs:
            process, _, figures = read_run(run)
            for tag, temperature in TEMPERATURES.items():
                rows.append((temperature, analyse(process, figures, tag, options.mismatch, options.budget_lsb)))
        if not rows:
            raise MeasurementError("give the testbench's runs or --leak-pa")
    except MeasurementError as error:
        print(f"ERROR: drift: {error}")
        return 1
    rows.sort(key=lambda item: (item[0], item[1]["process"]))
    print(table(rows, options.mismatch, options.budget_lsb))
    return 0


if __name__ == "__main__":
    sys.exit(main())
