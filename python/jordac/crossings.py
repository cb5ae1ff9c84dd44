import argparse
import dataclasses
import hashlib
import math
import pathlib
import re
import sys
import tomllib

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)
ERROR = re.compile(r"^ERROR\b.*$", re.M)
EXIT = re.compile(r"^exit (\d+)$", re.M)
CPU = re.compile(r"^cpu_s (\d+\.?\d*) (\d+\.?\d*)$", re.M)
DATE = re.compile(r"^date (.+)$", re.M)


@dataclasses.dataclass(frozen=True)
class Budget:
    figure: str
    low: float = -math.inf
    high: float = math.inf
    open_low: bool = False  # the low end itself fails

    def holds(self, value):
        above = value > self.low if self.open_low else value >= self.low
        return above and value <= self.high


# BLOCK BUDGETS
# Design budgets of the blocks that no specification row holds. The OTA's GBW
# budget is its slow-corner one, and out_swing_ok is the ota testbench's check
# that the gain holds with the outputs at VCM +- 0.4 V.
BUDGETS = {
    "ota": [Budget("dc_gain_db", 66), Budget("gbw_mhz", 15), Budget("pm_deg", 60), Budget("slew_v_per_us", 10),
            Budget("out_swing_ok", 1), Budget("idd_ua", high=250)],
    "element": [Budget("break_min_ns", 0, open_low=True), Budget("overlap_ns", high=0), Budget("settle16_ns", high=250),
                Budget("end_error_mv", high=0.1)],
    "clkgen": [Budget("gap12_ns", 2, 10), Budget("gap21_ns", 2, 10), Budget("idd_ua", high=20)],
    "startup": [],
    "loop": [],
}
SHOWN = {
    "ota": ["gbw_low_bias_mhz", "cm_pm_deg", "startup_error_mv"],
    "element": ["break_max_ns", "reach16_ns", "idd_ua"],
    "clkgen": ["rise_ns", "fall_ns"],
    "startup": ["core_error_mv", "ibn_ua", "ibp_ua"],
    "loop": ["ugf_mhz", "dc_gain_db", "step_overshoot_pct"],
}


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    figures: dict = dataclasses.field(default_factory=dict)
    rows: dict = dataclasses.field(default_factory=dict)
    failures: list = dataclasses.field(default_factory=list)
    cpu_s: float = None
    date: str = ""
    deck: str = ""
    netlist: str = ""

    @property
    def passed(self):
        return not self.failures


# SPECIFICATION ROWS
def spec_rows(config):
    """Rows of a signoff configuration and of the files it includes, as {name: (figure, about)}."""
    data = tomllib.loads(pathlib.Path(config).read_text())
    rows = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.update(spec_rows(include))
    for row in data.get("spec", []):
        if not row.get("stretch"):
            rows[row["name"]] = (row["figure"], row.get("about", row["name"]))
    return rows


def read_table(path):
    """signoff's spec/table.md as {first column: (worst, status)}."""
    table = {}
    for line in pathlib.Path(path).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: a line with {len(cells)} columns")
        table[cells[0]] = (cells[2], cells[7])
    return table


# ONE RUN
def read_figures(text):
    """The last value printed under each name; a value that is not a number reads as nan."""
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = math.nan
    return figures


def blob_id(path):
    """git's object id of a file, so that a deck copy can be matched with its version."""
    data = pathlib.Path(path).read_bytes()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()


def read_run(root, corner, bench, rows):
    """ROOT/CORNER/BENCH.log holds the output of signoff sim with its date, CPU time and exit code,
    ROOT/CORNER/BENCH.sp the deck that ran and ROOT/CORNER/BENCH/ signoff's own folder."""
    folder = pathlib.Path(root) / corner
    run = Run(bench, corner)
    try:
        summary = (folder / f"{bench}.log").read_text(errors="replace")
    except OSError:
        run.failures.append("not run")
        return run

    ended = EXIT.findall(summary)
    if not ended:
        run.failures.append("signoff sim did not finish")
    elif ended[-1] != "0":
        reason = next((line.split(": ", 1)[1].split("; see ")[0] for line in summary.splitlines()
                       if line.startswith(f"{bench} {corner}: ") and "; see " in line), None)
        run.failures.append(f"signoff sim exit {ended[-1]}" + (f" ({reason})" if reason else ""))
    if cpu := CPU.search(summary):
        run.cpu_s = float(cpu[1]) + float(cpu[2])
    else:
        run.failures.append("no CPU time")
    if date := DATE.search(summary):
        run.date = date[1]
    netlists = list((folder / bench / "netlists").glob("*.spice"))
    extracted = sorted(path.name.removesuffix(".spice") for path in netlists if not path.name.endswith(".schematic.spice"))
    run.netlist = "schematic" * bool(netlists) + "".join(f", {name} extracted" for name in extracted)
    deck = folder / f"{bench}.sp"
    run.deck = blob_id(deck)[:7] if deck.exists() else ""

    # figures and ERROR lines
    logs = [folder / bench / "spec" / bench / corner / name for name in ("run.log", "post.log")]
    if not logs[0].exists():
        run.failures.append("no ngspice log")
    text = "\n".join(log.read_text(errors="replace") for log in logs if log.exists())
    run.figures = read_figures(text)
    run.failures += [line.strip()[:100] for line in ERROR.findall(text)]

    # verdicts of signoff
    try:
        table = read_table(folder / bench / "spec" / "table.md")
    except (OSError, ValueError) as error:
        table = {}
        run.failures.append(f"no spec table ({error})")
    for name, (figure, about) in rows.items():
        if figure.split(".")[0] != bench:
            continue
        worst, status = table.get(about, ("", "not in the spec table"))
        run.rows[name] = worst
        if not status.startswith("met"):
            run.failures.append(f"{name}: {status}")

    # design budgets
    for budget in BUDGETS[bench]:
        value = run.figures.get(budget.figure)
        if value is None:
            run.failures.append(f"{budget.figure} not printed")
        elif math.isnan(value) or not budget.holds(value):
            run.failures.append(f"{budget.figure} = {value:.4g}")
    if "run_s" not in run.figures:
        run.failures.append("run_s not printed")
    return run


# TABLE
def cell(value):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    return "nan" if math.isnan(value) else f"{value:.4g}"


def table(runs):
    """Markdown, one table per bench and one line per crossing."""
    lines = []
    for bench in dict.fromkeys(run.bench for run in runs):
        group = [run for run in runs if run.bench == bench]
        rows = list(dict.fromkeys(name for run in group for name in run.rows))
        figures = [budget.figure for budget in BUDGETS[bench]] + SHOWN[bench] + ["run_s"]
        names = rows + figures + ["cpu_s", "deck", "netlist", "date", "status"]
        lines += [f"### {bench}", "", "| crossing | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for run in group:
            values = [run.rows.get(name) for name in rows] + [run.figures.get(name) for name in figures]
            values += [run.cpu_s, run.deck, run.netlist, run.date]
            status = "pass" if run.passed else "FAIL: " + "; ".join(run.failures).replace("|", "/")
            lines.append(f"| {run.corner} | " + " | ".join(cell(value) for value in values) + f" | {status} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jordac.crossings")
    parser.add_argument("root", help="folder of the runs, one subfolder per crossing")
    parser.add_argument("--corners", required=True, help="crossings, comma-separated")
    parser.add_argument("--benches", required=True, help="benches, comma-separated")
    parser.add_argument("--config", default="benches/crossings.toml", help="signoff configuration of the runs")
    args = parser.parse_args(argv)
    benches = args.benches.split(",")
    if unknown := [bench for bench in benches if bench not in BUDGETS]:
        parser.error(f"no budgets for {', '.join(unknown)}")

    rows = spec_rows(args.config)
    runs = [read_run(args.root, corner, bench, rows) for bench in benches for corner in args.corners.split(",")]
    text = table(runs)
    (pathlib.Path(args.root) / "table.md").write_text(text)
    print(text)
    failed = [f"{run.bench} at {run.corner}" for run in runs if not run.passed]
    cpu = sum(run.cpu_s for run in runs if run.cpu_s is not None)
    print(f"{len(runs) - len(failed)} of {len(runs)} runs pass, {cpu / 60:.1f} CPU minutes"
          + (f"; failed: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
