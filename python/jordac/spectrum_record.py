"""doc/spectrum.md from the long model records of make spectrum, failed runs included."""

import pathlib
import re
import subprocess
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SPUR = re.compile(r"^# spur (.*)$", re.M)
IDEAL_SPUR = re.compile(r"^# ideal spur (.*)$", re.M)
ERROR_SPUR = re.compile(r"^# error spur (.*)$", re.M)
NEEDED = {"sfdr_dbc", "sndr_db", "thd_dbc", "ideal_sfdr_dbc", "error_spur_dbc", "error_spur_bin"}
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
    """The date, view, figures and spur lines of one corner's run, and why it failed (None for a good run)."""
    log = folder / f"{corner}.log"
    if not log.exists():
        return {"date": None, "view": None, "figures": {}, "spurs": {}, "failure": f"no log {log}"}
    text = log.read_text(errors="replace")
    date = re.search(r"^date (.*)$", text, re.M)
    view = re.search(r"^view (schematic|extracted)$", text, re.M)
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
    elif not NEEDED <= figures.keys():
        failure = f"no {', '.join(sorted(NEEDED - figures.keys()))} was printed"
    elif not view:
        failure = "the log does not say whether the array was extracted"
    spurs = {"model": SPUR.findall(command), "ideal": IDEAL_SPUR.findall(command), "error": ERROR_SPUR.findall(command)}
    return {"date": date[1] if date else "unknown date", "view": view[1] if view else None, "figures": figures,
            "spurs": spurs, "failure": failure}


def report(folder, corners):
    runs = {corner: read_run(folder, corner) for corner in corners}
    views = sorted({run["view"] for run in runs.values() if run["view"]})
    array = {"extracted": "the extracted array", "schematic": "the array's schematic"}
    described = " or ".join(array[view] for view in views) or "an array whose view was not recorded"
    lines = [
        "# Model spectrum",
        "",
        "These records run the real-number model (rtl/jordac_model.sv) with 65,536 samples holding 3,273",
        "cycles of a 0.9 full-scale tone, 49.94 kHz at 1 MS/s. Each corner's parameters come from block runs",
        f"of that corner with {described}, as in the model testbench. `make spectrum` wrote this page",
        f"from the runs in build/spectrum, on commit {commit()}. All figures are from the model.",
        "",
        "A coherent tone quantised to 10 bits has spurs near -83 dBc even from a perfect DAC, so the SFDR of",
        "the ideal codes stands beside the model's. The error is the model's output less a least-squares",
        "line through its codes. The fit takes out the gain error of the span and the offset, so the error's",
        "largest bin, given over the carrier, is what the circuit adds to the ideal codes.",
        "",
        "| corner | run (UTC) | array | SFDR (dBc) | ideal codes' SFDR (dBc) | SNDR (dB) | THD (dBc) | "
        "largest spurs | largest error bin (dBc at bin) | largest error bins |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    failures = []
    for corner, run in runs.items():
        if run["failure"]:
            failures.append(f"- {corner}: {run['failure']}")
            lines.append(f"| {corner} | {run['date'] or ''} | {run['view'] or ''} | failed | | | | | | |")
            continue
        figures, spurs = run["figures"], run["spurs"]
        lines.append(f"| {corner} | {run['date']} | {run['view']} | {figures['sfdr_dbc']:.1f} | "
                     f"{figures['ideal_sfdr_dbc']:.1f} | {figures['sndr_db']:.1f} | {figures['thd_dbc']:.1f} | "
                     f"{'<br>'.join(spurs['model'][:3])} | {figures['error_spur_dbc']:.1f} at "
                     f"{figures['error_spur_bin']:.0f} | {'<br>'.join(spurs['error'][:3])} |")
    lines.append("")

    ideal = next((run["spurs"]["ideal"] for run in runs.values() if not run["failure"] and run["spurs"]["ideal"]), [])
    if ideal:
        lines += ["The ideal codes are the same at every corner. Their largest spurs:", ""]
        lines += [f"- {spur}" for spur in ideal[:3]] + [""]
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
