"""Worst start-up detector margins over the mismatch draws of the kick testbench:
`python -m jordac.kick_summary FOLDER ...`, one `signoff sim ... --samples N --out FOLDER` a corner."""

import pathlib
import re
import sys

from .measure import MeasurementError

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
NAMES = ["kick_dead", "dead_margin_v", "start_us", "cm_running", "kick_running_mv", "running_kick_margin_v",
         "cm_trip", "cm_release", "running_margin_mv"]
TRIP_V = 0.3                 # KICK at which the pull-downs count as on
RUNNING_MARGIN_V = 0.2       # KICK must stay this far below its trip while running


def read_draw(log):
    """The figures that one draw printed, the last value of each name."""
    values = {}
    for name, value in FIGURE.findall(pathlib.Path(log).read_text(errors="replace")):
        if name in NAMES:
            try:
                values[name] = float(value)
            except ValueError:
                raise MeasurementError(f"{log}: {name} = {value} is not a number") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{log} has no {', '.join(missing)}")
    return values


def corner_draws(folder):
    """Every draw of one corner's run folder, as (draw name, figures)."""
    logs = sorted(pathlib.Path(folder).glob("spec/kick/*/run.log"))
    if not logs:
        raise MeasurementError(f"{folder} holds no kick runs")
    return [(log.parent.name, read_draw(log)) for log in logs]


def worst(draws):
    """The worst of each margin over the draws of one corner."""
    figures = {name: [values[name] for _, values in draws] for name in NAMES}
    return {
        "draws": len(draws),
        "running_kick_mv": max(figures["kick_running_mv"]),
        "running_kick_margin_v": min(figures["running_kick_margin_v"]),
        "running_margin_mv": min(figures["running_margin_mv"]),
        "cm_trip_low": min(figures["cm_trip"]),
        "cm_trip_high": max(figures["cm_trip"]),
        "cm_release_low": min(figures["cm_release"]),
        "cm_release_high": max(figures["cm_release"]),
        "dead_margin_v": min(figures["dead_margin_v"]),
        "start_us": max(figures["start_us"]),
    }


def table(rows):
    lines = ["| corner | draws | KICK running, worst (mV) | running margin (V of KICK) | running margin "
             "(mV of output CM) | trip (V of CM) | release (V of CM) | margin from dead state "
             "(V of KICK) | start from dead, slowest (us) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, row in rows:
        lines.append(f"| {corner} | {row['draws']} | {row['running_kick_mv']:.3g} | {row['running_kick_margin_v']:.3f} "
                     f"| {row['running_margin_mv']:.0f} | {row['cm_trip_low']:.3f} to {row['cm_trip_high']:.3f} "
                     f"| {row['cm_release_low']:.3f} to {row['cm_release_high']:.3f} | {row['dead_margin_v']:.2f} "
                     f"| {row['start_us']:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    folders = argv or sys.argv[1:]
    if not folders:
        print("usage: python -m jordac.kick_summary FOLDER ...")
        return 2
    rows, failures = [], []
    try:
        for folder in folders:
            corner = pathlib.Path(folder).name
            row = worst(corner_draws(folder))
            rows.append((corner, row))
            if row["running_kick_margin_v"] < RUNNING_MARGIN_V:
                failures.append(f"{corner}: KICK comes within {row['running_kick_margin_v']:.3f} V of its trip while running")
            if row["dead_margin_v"] <= 0:
                failures.append(f"{corner}: KICK does not reach {TRIP_V} V from the dead state")
    except (MeasurementError, OSError) as error:
        print(f"ERROR: kick: {error}")
        return 1
    print(table(rows))
    for failure in failures:
        print(f"ERROR: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
