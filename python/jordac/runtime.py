"""Run time of a testbench, from the `rusage all` report at the end of its ngspice log."""

import os
import pathlib
import re
import sys

from .measure import MeasurementError

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M)


def run_seconds(log):
    try:
        found = ELAPSED.findall(pathlib.Path(log).read_text(errors="replace"))
    except OSError as error:
        raise MeasurementError(f"can't read {log}: {error}") from None
    if not found:
        raise MeasurementError(f"{log} has no rusage report")
    return float(found[-1])


def main(argv=None):
    folder = pathlib.Path((argv or sys.argv[1:] or [os.environ.get("SIGNOFF_DIR", ".")])[0])
    try:
        print(f"run_s = {run_seconds(folder / 'run.log'):.4g}")
    except (MeasurementError, ValueError) as error:
        print(f"ERROR: runtime: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
