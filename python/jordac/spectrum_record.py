"""doc/spectrum.md from the long model records of make spectrum, failed runs included."""

import pathlib
import re
import subprocess
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SPUR = re.compile(r"^# spur (.*)$", re.M)
ERROR = re.compile(r"^ERROR: (.*)$", re.M)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return head + (" with uncommitted changes" if dirty else "")


def read_run(folder, corner):
    """(date, figures, spurs, failure) of one corner's run; failure is None for a good run."""
    log = folder / f"{corner}.log"
    if not log.exists():
        return None, {}, [], f"no log {log}"
    text = log.read_text(errors="replace")
    date = re.search(r"^date (.*)$", text, re.M)
    status = re.search(r"^exit (\d+)$", text, re.M)
    output = folder / corner / "spec" / "spectrum" / corner / "command.log"
    command = output.read_text(errors="replace") if output.exists() else ""
    figures = {name: float(value) for name, value in FIGURE.findall(command)}
    failure = None
    if not status:
        failure = "the run did not finish"
    elif ERROR.search(command):
        failure = ERROR.search(command)[1]
    elif status[1] != "0":
        failure = f"signoff sim exited {status[1]}"
    elif not {"sfdr_dbc", "sndr_db"} <= figures.keys():
        failure = "no SFDR or SNDR was printed"
    return date[1] if date else "unknown date", figures, SPUR.findall(command), failure


def report(folder, corners):
    lines = [
        "# Model spectrum",
        "",
        "These records run the real-number model (rtl/jordac_model.sv) with 65,536 samples holding 3,273",
        "cycles of a 0.9 full-scale tone, 49.94 kHz at 1 MS/s. Each corner's parameters come from block runs",
        "of that corner with the extracted array, as in the model testbench. `make spectrum` wrote this page",
        f"from the runs in build/spectrum, on commit {commit()}. All figures are from the model.",
        "",
        "| corner | run (UTC) | SFDR (dBc) | SNDR (dB) | THD (dBc) | largest spurs |",
        "|---|---|---|---|---|---|",
    ]
    failures = []
    for corner in corners:
        date, figures, spurs, failure = read_run(folder, corner)
        if failure:
            failures.append(f"- {corner}: {failure}")
            lines.append(f"| {corner} | {date} | failed | | | |")
            continue
        largest = "<br>".join(spurs[:3])
        lines.append(f"| {corner} | {date} | {figures['sfdr_dbc']:.1f} | {figures['sndr_db']:.1f} | "
                     f"{figures.get('thd_dbc', float('nan')):.1f} | {largest} |")
    lines.append("")
    if failures:
        lines += ["Failed runs:", ""] + failures + [""]
    else:
        lines += ["Every corner's run finished.", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) < 2:
        print("usage: python -m jordac.spectrum_record FOLDER CORNER...", file=sys.stderr)
        return 2
    print(report(pathlib.Path(argv[0]), argv[1:]), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
