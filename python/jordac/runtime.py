"""Entry point of the testbenches' post scripts, and the run time from ngspice's `rusage all` report."""

import os
import pathlib
import re
import sys

from .measure import MeasurementError, read_wrdata

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M)


def run_seconds(log):
    try:
        found = ELAPSED.findall(pathlib.Path(log).read_text(errors="replace"))
    except OSError as error:
        raise MeasurementError(f"can't read {log}: {error}") from None
    if not found:
        raise MeasurementError(f"{log} has no rusage report")
    return float(found[-1])


def post(bench, argv=None, vectors=(), figures=None):
    """Print the figures of one run, read from BENCH.dat in its folder, and its run time. A missing or
    garbled input prints an ERROR line, which voids the run, and returns 1."""
    folder = pathlib.Path((argv or sys.argv[1:] or [os.environ.get("SIGNOFF_DIR", ".")])[0])
    try:
        values = {}
        if figures:
            time, waves = read_wrdata(folder / f"{bench}.dat", list(vectors))
            values = figures(time, waves)
        values["run_s"] = run_seconds(folder / "run.log")
    except (MeasurementError, ValueError) as error:
        print(f"ERROR: {bench}: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(post("run"))
