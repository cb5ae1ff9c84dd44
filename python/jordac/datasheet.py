"""doc/datasheet.md and its plots from the last signoff runs, doc/spectrum.md and the drift runs.

    python -m jordac.datasheet SIGNOFF_FOLDER DRIFT_FOLDER DOC_FOLDER

SIGNOFF_FOLDER holds jordac/ and one folder for each block configuration, as `signoff run` leaves them
(build/signoff), and
DRIFT_FOLDER the drift runs of `make drift` (build/sim/drift).
"""

import csv
import datetime
import json
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import drift, floorplan, multitone, plots  # noqa: E402
from .dnl_post import levels  # noqa: E402
from .measure import CODES, MeasurementError, linearity, read_wrdata  # noqa: E402
from .spectrum import analyse, read_record  # noqa: E402
from .tran_post import FIRST_PERIOD_US  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_TEXT = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.62 V, -20 C", "ff_hot": "ff, 1.98 V, 85 C"}
LSB_V = 1.6 / CODES
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# View of each row: what was simulated or run
VIEWS = {
    "supply_current": "extracted", "fs_settling": "extracted", "function_levels": "extracted",
    "function_span": "extracted", "major_carry_dnl": "extracted", "mismatch_dnl": "extracted",
    "midscale_offset": "extracted", "ota_phase_margin": "extracted", "cmfb_phase_margin": "extracted",
    "bias_startup": "extracted", "output_noise": "extracted, a .noise estimate",
    "model_sfdr": "model", "model_sfdr_stretch": "model",
    "model_agreement": "model against extracted", "array_major_carry_dnl": "extracted array alone",
    "logic_bench": "RTL in Icarus", "logic_reset": "RTL in Icarus",
    "flow_setup_slack": "routed logic", "flow_hold_slack": "routed logic", "flow_violations": "routed logic",
    "element_break_before_make": "extracted element cell", "element_break_min": "extracted element cell",
    "element_plate_settling": "extracted element cell",
    "clkgen_gap_min": "extracted clock generator", "clkgen_gap_max": "extracted clock generator",
    "startup_draws": "extracted, three mismatch draws",
    "ota_block_phase_margin": "extracted OTA", "bias_block_startup": "extracted bias",
}
BLOCK_CONFIGS = ["jordac_array", "jordac_ota", "jordac_bias", "jordac_element", "jordac_clkgen"]


class Missing(MeasurementError):
    """An input of the datasheet is missing or garbled."""


# INPUTS

def read_values(config_folder):
    """{row: [(where, value, unit)]} from a run's spec/values.csv."""
    path = config_folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as table:
            lines = list(csv.DictReader(table))
    except OSError as error:
        raise Missing(f"can't read {path}: {error}") from None
    if not lines or not {"row", "where", "value", "unit"} <= lines[0].keys():
        raise Missing(f"{path} has no rows")
    values = {}
    for line in lines:
        try:
            values.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"]))
        except ValueError:
            raise Missing(f"{path}: {line['row']} at {line['where']} is not a number") from None
    return values


def read_report(config_folder):
    path = config_folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise Missing(f"can't read {path}: {error}") from None
    report["finished"] = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return report


def run_figures(folder):
    """Every `name = number` printed in a run folder's logs."""
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.exists():
            for key, value in FIGURE.findall(path.read_text(errors="replace")):
                try:
                    figures[key] = float(value)
                except ValueError:
                    pass
    return figures


def commit_of(folder):
    try:
        head = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


# PLOTS

def dnl_plot(spec, out):
    figure, axes = plt.subplots(2, 1, figsize=(8, 4.6), sharex=True)
    for corner in CORNERS:
        time, vectors = read_wrdata(spec / "dnl" / corner / "dnl.dat", ["vod"])
        dnl, inl = linearity(levels(time, vectors["vod"], floorplan.read_order()))
        axes[0].plot(np.arange(1, CODES), dnl, lw=0.6, label=corner)
        axes[1].plot(np.arange(CODES), inl, lw=0.8, label=corner)
    axes[0].set(ylabel="DNL (LSB)", title="DNL and INL from element weights, extracted array (dnl testbench)")
    axes[1].set(xlabel="code", ylabel="INL (LSB)")
    axes[0].legend(ncol=3, fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_dnl.png", dpi=80)
    plt.close(figure)


def step_plot(spec, out):
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9, 3.3))
    for corner in CORNERS:
        time, vectors = read_wrdata(spec / "tran" / corner / "tran.dat", ["vod", "ph2", "ph1"])
        vod = vectors["vod"]
        shown = time > (FIRST_PERIOD_US - 1) * 1e-6
        whole.plot(time[shown] * 1e6, vod[shown], lw=0.8, label=corner)
        start = (FIRST_PERIOD_US + 1) * 1e-6
        step = (time > start) & (time < start + 0.6e-6)
        final = np.interp(start + 2e-6 - 10e-9, time, vod)
        zoom.plot((time[step] - start) * 1e9, (vod[step] - final) / LSB_V, lw=0.8, label=corner)
    whole.set(xlabel="time (us)", ylabel="OUTP - OUTN (V)", title="tran testbench, extracted array")
    zoom.axhspan(-0.5, 0.5, color="0.85")
    zoom.set(xlabel="time after the PH2 edge (ns)", ylabel="error (LSB)", ylim=(-4, 4),
             title="full-scale step up")
    zoom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_step.png", dpi=80)
    plt.close(figure)


def spectrum_plot(spec, corner, out):
    codes, vod = read_record(spec / "model" / corner / "model_sine.rec")
    samples = len(vod)
    power = np.abs(np.fft.rfft(vod)) ** 2
    carrier = power[1:].max()
    level = 10 * np.log10(np.maximum(power / carrier, 1e-30))
    frequency = np.arange(len(power)) / samples * 1e6
    figure, axis = plt.subplots(figsize=(8, 3.2))
    axis.plot(frequency[1:] / 1e3, level[1:], lw=0.5)
    axis.set(xlabel="frequency (kHz)", ylabel="dBc", ylim=(-140, 5),
             title=f"model output, {samples} samples, 0.9 full scale, parameters from {corner}")
    figure.tight_layout()
    figure.savefig(out / "datasheet_spectrum.png", dpi=80)
    plt.close(figure)
    return analyse(vod, int(np.argmax(power[1:])) + 1, fs=1e6)


# TEXT

def number(value, digits=4):
    if value is None:
        return "not run"
    return f"{value:.{digits}g}"


def corner_cell(entries, corner):
    """One corner's figure, the worst sample of a mismatch run, or the bounds of a statistic."""
    if not entries:
        return ""
    if len(entries) == 1 and entries[0][0] == corner:
        return number(entries[0][1])
    samples = [(where, value) for where, value in entries if "sample" in where.split(",")[0]]
    if samples:
        where, value = max(samples, key=lambda item: abs(item[1]))
        return f"{number(value)}, worst of {len(samples)} samples ({where.split(maxsplit=1)[1]})"
    statistic = sorted(value for _, value in entries)
    label = entries[0][0].split(",", 1)[-1].strip()
    return f"{number(statistic[0])} to {number(statistic[-1])} ({label})"


def row_table(limits, values):
    lines = ["| row | limit | tt | ss_cold | ff_hot | view |", "|---|---|---|---|---|---|"]
    for row in limits:
        found = values.get(row["name"], [])
        unit = row.get("unit", "")
        if "min" in row and "max" in row:
            bound = f"{row['min']:g} to {row['max']:g} {unit}"
        else:
            bound = f"≥ {row['min']:g} {unit}" if "min" in row else f"≤ {row['max']:g} {unit}"
        if row.get("stretch"):
            bound += ", stretch"
        cells = []
        for corner in CORNERS:
            entries = [(where, value) for where, value, _ in found if where.split()[0].strip(",") == corner]
            cells.append(corner_cell(entries, corner))
        lines.append(f"| {row['name']} | {bound} | " + " | ".join(cells) + f" | {VIEWS.get(row['name'], '')} |")
    return "\n".join(lines)


def limits_of(path):
    import tomllib

    return tomllib.loads(path.read_text()).get("spec", [])


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    signoff, drift_folder, out = map(pathlib.Path, argv)
    try:
        text = write(signoff, drift_folder, out)
    except (MeasurementError, ValueError, OSError, KeyError) as error:
        print(f"ERROR: datasheet: {error}", file=sys.stderr)
        return 1
    (out / "datasheet.md").write_text(text)
    return 0


def write(signoff, drift_folder, out):
    core = signoff / "jordac"
    report, values = read_report(core), read_values(core)
    blocks = {name: read_report(signoff / name) for name in BLOCK_CONFIGS}
    for name in BLOCK_CONFIGS:
        values.update(read_values(signoff / name))
    array_report = blocks["jordac_array"]
    spec = core / "spec"
    limits = limits_of(pathlib.Path("signoff/jordac.limits.toml")) + limits_of(pathlib.Path("signoff/jordac.toml"))
    for name in BLOCK_CONFIGS:
        limits += limits_of(pathlib.Path(f"signoff/{name}.limits.toml")) + limits_of(pathlib.Path(f"signoff/{name}.toml"))
    runs = {corner: {bench: run_figures(spec / bench / corner) for bench in ("tran", "dnl", "loop", "noise", "model",
                                                                            "startup")}
            for corner in CORNERS}
    commit = commit_of(signoff)
    finished = report["finished"].strftime("%Y-%m-%d %H:%M UTC")

    dnl_plot(spec, out)
    step_plot(spec, out)
    plots.array_layout(pathlib.Path("build/layout/jordac_array.gds"), out)
    for block in ("ota", "element", "clkgen"):
        plots.block_layout(pathlib.Path(f"build/layout/jordac_{block}.gds"), out)
    worst = min(CORNERS, key=lambda corner: runs[corner]["model"].get("sfdr_dbc", np.inf))
    spectrum = spectrum_plot(spec, worst, out)

    drift_rows = []
    drift_dates = []
    for corner in ("tt", "ff_hot"):
        folder = drift_folder / corner / "spec" / "drift" / corner
        process, _, figures = drift.read_run(folder)
        drift_dates.append(datetime.datetime.fromtimestamp((folder / "run.log").stat().st_mtime,
                                                           datetime.timezone.utc))
        for tag, temperature in drift.TEMPERATURES.items():
            drift_rows.append((temperature, drift.analyse(process, figures, tag)))
    drift_rows.sort(key=lambda item: (item[0], item[1]["process"]))
    interval = {temperature: min(row["interval_s"] for t, row in drift_rows if t == temperature)
                for temperature in (37, 85)}

    spectrum_md = pathlib.Path("doc/spectrum.md")
    long_records = [line for line in spectrum_md.read_text().splitlines() if line.startswith("|")] \
        if spectrum_md.exists() else []

    def figure(corner, bench, name, digits=3):
        return number(runs[corner][bench].get(name), digits)

    verdicts = ", ".join(f"{blocks[name]['verdict']} for {name}" for name in BLOCK_CONFIGS)
    run_name = (f"`signoff run` of the six configurations in signoff/ on {commit}, finished {finished}, "
                f"with verdicts {report['verdict']} for jordac, {verdicts}")
    lines = DESIGN + [
        "",
        f"Every figure below names its view. Unless a line says otherwise it comes from the {run_name}.",
        "",
    ] + PINS + CONDITIONS + [
        "## Results over corners and mismatch",
        "",
        "Each row of the specification at the three corners of the sign-off (tt at 1.8 V and 27 C, ss_cold at",
        "1.62 V and -20 C with high resistors and capacitors, ff_hot at 1.98 V and 85 C with low ones). The",
        "mismatch rows run 20 fixed-seed samples of the kit's capacitor and transistor mismatch at tt.",
        "\"extracted\" means the transistor-level core with the extracted capacitor array and its feedback",
        "capacitors, OTA, bias, element cells and clock generator (capacitance only), the reset paths as",
        "hand-written schematics with junction areas, and the routes between blocks as estimated wire loads",
        "(each plate route as long as the longest, 20 fF).",
        "",
        row_table(limits, values),
        "",
        "| further figure | tt | ss_cold | ff_hot | view |",
        "|---|---|---|---|---|",
        f"| settling up / down, ns | {figure('tt', 'tran', 'settle_up_ns')} / {figure('tt', 'tran', 'settle_down_ns')} "
        f"| {figure('ss_cold', 'tran', 'settle_up_ns')} / {figure('ss_cold', 'tran', 'settle_down_ns')} "
        f"| {figure('ff_hot', 'tran', 'settle_up_ns')} / {figure('ff_hot', 'tran', 'settle_down_ns')} | extracted |",
        "| worst INL (LSB) | " + " | ".join(figure(c, "dnl", "worst_inl_lsb") for c in CORNERS) + " | extracted |",
        "| worst DNL, no mismatch (LSB) | " + " | ".join(figure(c, "dnl", "worst_dnl_lsb") for c in CORNERS)
        + " | extracted |",
        "| loop crossover (MHz) | " + " | ".join(figure(c, "loop", "ugf_mhz") for c in CORNERS) + " | extracted |",
        "| DC loop gain (dB) | " + " | ".join(figure(c, "loop", "dc_gain_db") for c in CORNERS)
        + " | extracted |",
        "| OTA gain at VCM and at VCM ± 0.4 V (dB) | " + " | ".join(
            f"{figure(c, 'model', 'gain_mid_db')} and {figure(c, 'model', 'gain_edge_db')}" for c in CORNERS)
        + " | extracted OTA, model testbench |",
        "| OTA slew rate, differential (V/us) | " + " | ".join(figure(c, "model", "slew_v_per_us") for c in CORNERS)
        + " | extracted OTA, extracted array as load |",
        "| model major-carry DNL (LSB) | " + " | ".join(figure(c, "model", "model_major_carry_dnl_lsb")
                                                   for c in CORNERS) + " | model |",
        "| CF per side, wiring included (pF) | " + " | ".join(figure(c, "model", "cf_pf") for c in CORNERS)
        + " | extracted array, array testbench |",
        "| VG node, all of it: CF, array, wiring and the OTA's input (pF) | " + " | ".join(
            figure(c, "model", "c_vg_pf") for c in CORNERS) + " | extracted array and OTA, model testbench |",
        "| start-up kick after PARK falls, peak (mV) | " + " | ".join(figure(c, "tran", "kick_mv") for c in CORNERS)
        + " | extracted, void above 200 mV |",
        "| bias at 95% on the 100 us ramp, from its start (us) | " + " | ".join(
            f"{figure(c, 'startup', 'slow_start_us')} (VDD {figure(c, 'startup', 'slow_start_vdd')} V)" for c in CORNERS)
        + " | extracted |",
        "",
        "## DNL and INL of the extracted array",
        "",
        "The dnl testbench switches each element of the transistor core on in turn, 250 ns a step, and the",
        "code levels are built from those element weights by superposition. Most of the major-carry error is",
        "the LSB section coming out about 0.2 LSB light, from the parasitic capacitance of the drawn LSB",
        "node.",
        "",
        "![DNL and INL, extracted](datasheet_dnl.png)",
        "",
        "## Full-scale step",
        "",
        "The tran testbench runs the whole circuit with the logic in d_cosim. The right-hand plot shows the",
        "error of the full-scale step up against its final level, with the ±0.5 LSB band shaded. The limit",
        "is 400 ns.",
        "",
        "![full-scale step, extracted](datasheet_step.png)",
        "",
        "## Glitch",
        "",
        "A step first moves the output the wrong way. When the plates switch, VG jumps by the share of the",
        "plate step that the array, CF in series with the output load, and the OTA's input capacitance set,",
        "and CF carries that jump to the output before the OTA answers. The TIA takes the excursion through",
        "the injection capacitors. It is linear in the step to first order. The tran testbench gives its",
        "peak and its area (the glitch impulse) beyond the old level, against the direction of the step, on",
        "the differential output.",
        "",
        "| step | tt | ss_cold | ff_hot |",
        "|---|---|---|---|",
    ] + [f"| {label}, peak (mV) / area (pV s) | " + " | ".join(
        f"{figure(c, 'tran', f'glitch_{name}_mv')} / {figure(c, 'tran', f'glitch_{name}_pvs', 4)}" for c in CORNERS) + " |"
        for name, label in (("up", "full scale up, 0 to 1023"), ("down", "full scale down, 1023 to 0"),
                            ("carry", "midscale carry, 511 to 512"))] + [
        "",
        "All extracted, tran testbench.",
        "",
        "## Model spectrum",
        "",
        "The real-number model (rtl/jordac_model.sv) runs the chip's own logic with 36 element weights a",
        "side and CF from the extracted array alone, the OTA's static transfer from a slow sweep, and one time",
        "constant with a slew limit, all from block runs at the corner. In CI it plays 8,192 samples holding",
        "409 cycles (49.93 kHz) at 0.9 full scale.",
        "",
        "A coherent tone quantised to 10 bits already has spurs near -82 dBc, so the model's SFDR is given",
        "beside that of the ideal codes. What the circuit adds is read from the model's own error, its output",
        "minus the ideal codes after a least-squares fit of gain and offset, whose largest bin is given",
        "relative to the carrier.",
        "",
        "| corner | SFDR (dBc) | ideal codes' SFDR (dBc) | largest error bin (dBc, bin) | SNDR (dB) | model against transistors, major carries (LSB) |",
        "|---|---|---|---|---|---|",
    ] + [f"| {c} | {figure(c, 'model', 'sfdr_dbc')} | {figure(c, 'model', 'ideal_sfdr_dbc')} | "
         f"{figure(c, 'model', 'error_spur_dbc')}, {figure(c, 'model', 'error_spur_bin', 5)} | "
         f"{figure(c, 'model', 'sndr_db')} | {figure(c, 'model', 'dnl_agreement_lsb')} |" for c in CORNERS] + [
        "",
        f"The plot is the {worst} record (model, SFDR {spectrum.sfdr_dbc:.1f} dBc). The SNDR is close to the",
        "10-bit quantisation limit of a 0.9 full-scale tone. Longer records from `make spectrum`, recorded in",
        "doc/spectrum.md:",
        "",
    ] + (long_records or ["doc/spectrum.md is missing, so no long record is quoted."]) + [
        "",
        "![model spectrum](datasheet_spectrum.png)",
        "",
    ] + multitone_text(runs, run_name, pathlib.Path("doc/multitone.md")) + [
        "",
        "## Supply and reference currents",
        "",
        "Averages from the tran testbench (extracted) at 1 MS/s. The supply current is averaged over the",
        "codes 508 to 515 (9 us to 17 us) and over the whole sequence from the first code, with both",
        "full-scale steps (4 us to 17 us), and supply_current holds the larger. The reference currents are",
        "averaged from 4 us to 17 us, so they hold for that sequence only. A positive current flows out of",
        "the source.",
        "",
        "| current (uA) | tt | ss_cold | ff_hot |",
        "|---|---|---|---|",
        "| VDD, codes 508 to 515 | " + " | ".join(figure(c, "tran", "idd_codes_ua") for c in CORNERS) + " |",
        "| VDD, from the first code | " + " | ".join(figure(c, "tran", "idd_full_ua") for c in CORNERS) + " |",
        "| VREFP | " + " | ".join(figure(c, "tran", "irefp_ua") for c in CORNERS) + " |",
        "| VREFN | " + " | ".join(figure(c, "tran", "irefn_ua") for c in CORNERS) + " |",
        "| VCM | " + " | ".join(figure(c, "tran", "ivcm_ua") for c in CORNERS) + " |",
        "",
        "## Noise",
        "",
        "ngspice has no periodic noise analysis, so the output noise is an estimate from .noise of the",
        "running core with the array switches on, integrated from 100 Hz to 500 kHz: "
        + ", ".join(f"{figure(c, 'noise', 'out_noise_lsb', 2)} LSB rms at {c}" for c in CORNERS)
        + " (extracted). The sampled noise of the switches is not in it.",
        "",
        "## Layout",
        "",
        f"The capacitor array and its feedback capacitors are drawn (layout/jordac_array.tcl). Its own sign-off"
        f" (signoff/jordac_array.toml, {array_report['verdict']}) checks DRC"
        f" ({array_report['checks']['drc']['status']}) and LVS ({array_report['checks']['lvs']['status']}) on"
        f" it, and its area is {array_report['figures'].get('jordac_array.area_um2', float('nan')):.0f} um². The"
        " OTA, the bias, the element cell and the clock generator are drawn too, each by its own script with"
        " DRC, LVS and its own rows in its own configuration:",
        "",
        "| block | script | verdict | area (um²) |",
        "|---|---|---|---|",
    ] + [f"| {name} | layout/{name}.tcl | {blocks[name]['verdict']} | "
         f"{blocks[name]['figures'].get(f'{name}.area_um2', float('nan')):.0f} |"
         for name in ("jordac_ota", "jordac_bias", "jordac_element", "jordac_clkgen")] + [
        "",
        "The element cell is placed 36 times. The routes between blocks and the reset paths are not drawn,"
        " and cells/jordac.spice carries their estimates.",
        "",
        "![drawn array](array_layout.png)",
        "",
        "![drawn OTA](ota_layout.png)",
        "",
        "![drawn element cell](element_layout.png)",
        "",
        "![drawn clock generator](clkgen_layout.png)",
        "",
        "## Drift and reset interval",
        "",
    ] + drift_text(drift_rows, interval, max(drift_dates).strftime("%Y-%m-%d %H:%M UTC"))
    return "\n".join(lines) + "\n"


def multitone_text(runs, run_name, record):
    """The multi-tone section: the model bench's figures at each corner and the transistor record's comparison."""
    def figure(corner, name, digits=3):
        return number(runs[corner]["model"].get(name), digits)

    try:
        plan = multitone.make_plan()
    except MeasurementError as error:
        raise Missing(f"no multi-tone plan: {error}") from None
    lines = [
        "## Multi-tone excitation",
        "",
        f"For bioimpedance spectroscopy the DAC plays a multi-tone of {len(plan.bins)} tones on the grid of a",
        f"{multitone.SAMPLES}-sample record at 1 MS/s, at "
        + ", ".join(f"{frequency / 1e3:.1f}" for frequency in plan.frequencies)
        + " kHz (bins " + ", ".join(str(value) for value in plan.bins) + ").",
        "No second- or third-order product of the tones, aliases included, lands on a tone. The phases are",
        f"Schroeder's (crest factor {plan.crest:.2f}), and the sum peaks at 0.9 full scale about midscale",
        "before it is rounded to 10-bit codes (benches/multitone_codes.txt).",
        "",
        "Ideal 10-bit codes of such a record already leave their worst bin off the tones little more than",
        "60 dB below the smallest tone, so that figure is given beside the model's. What the circuit adds",
        "is read from the error, the output minus the codes after a fit of gain and offset. Its worst bin",
        "at a product is given relative to the smallest tone, and each tone's gain and phase against the",
        "ideal zero-order hold as the worst of the five. No row of the specification holds these figures.",
        "",
        f"The model testbench plays the record at every corner, in the {run_name}:",
        "",
        "| figure | tt | ss_cold | ff_hot | view |",
        "|---|---|---|---|---|",
        "| worst error bin at a product (dBc, bin) | " + " | ".join(
            f"{figure(c, 'multitone_spur_dbc')}, {figure(c, 'multitone_spur_bin')}" for c in CORNERS) + " | model |",
        "| ideal codes' worst bin off the tones (dBc) | "
        + " | ".join(figure(c, "multitone_ideal_spur_dbc") for c in CORNERS) + " | ideal codes |",
        "| worst tone gain error (dB) | " + " | ".join(figure(c, "multitone_gain_error_db", 2) for c in CORNERS)
        + " | model |",
        "| worst tone phase error (deg) | " + " | ".join(figure(c, "multitone_phase_error_deg", 2) for c in CORNERS)
        + " | model |",
        "",
    ]
    text = record.read_text() if record.exists() else ""
    run = dict(re.findall(r"^\| (date \(UTC\)|commit|corner|view) \| (.*) \|$", text, re.M))
    table = [line for line in text.splitlines() if line.startswith("| multitone_")
             or line.startswith("| largest difference")]
    if len(run) != 4 or len(table) != 5:
        return lines + ["doc/multitone.md holds no finished transistor record, so none is quoted."]
    view = run["view"].split(";")[0]
    return lines + [
        "`make multitone` plays the same codes on the transistor core, outside CI, and compares its error",
        f"with the model's bin by bin (doc/multitone.md, run {run['date (UTC)']} UTC on {run['commit']} at",
        f"{run['corner']}):",
        "",
        f"| figure | model | transistors ({view}) |",
        "|---|---|---|",
    ] + table


def drift_text(rows, interval, date):
    return [
        "VG has no DC path while the DAC runs, so junction leakage on each VG node slowly discharges its",
        "feedback capacitors. Equal leakage on both sides is common mode and the CMFB removes it. Only the",
        "difference between the sides moves the differential output. The kit has no leakage mismatch, so a",
        "symmetric schematic shows no drift, and the figures here are an analysis with a stated mismatch of",
        f"{drift.MISMATCH:.0%} between the sides. The drift testbench measures the leakage into one VG node",
        f"held at VCM at tt and ff_hot, each at 37 C and 85 C (`make drift`, run {date}, extracted array and",
        "OTA, the feedback network's reset gates on their schematic, ideal bias currents). Nearly all of it",
        "comes from the n+ drain of the reset gate in the feedback",
        "network. A held full-scale code adds the difference between the two reset gates at their two output",
        "levels.",
        "",
    ] + drift.table(rows, drift.MISMATCH, drift.BUDGET_LSB).splitlines()[3:] + [
        "",
        f"We hold the drift within {drift.BUDGET_LSB:g} LSB, the bar of the static linearity, because the same",
        "array will also drive the excitation, where the output's DC level matters. The reset interval is",
        f"therefore {interval[37]:.2g} s at 37 C and {interval[85] * 1e3:.2g} ms at 85 C, set by the fast corner.",
        "Each reset moves each output by up to 0.4 V and interrupts the carrier for the reset and three to four",
        "clock periods, so reset belongs in the receiver's idle time.",
    ]


DESIGN = [
    "# JORDAC datasheet",
    "",
    "JORDAC is a 10-bit, 1 MS/s fully differential switched-capacitor DAC on SKY130. It rebuilds the",
    "excitation carrier of a bioimpedance receiver from its codes and injects the cancelling charge at the",
    "receive TIA's virtual ground through one 2 pF injection capacitor per output.",
    "",
    "The DAC is a non-return-to-zero charge-transfer design. Each code bit drives one element cell, which",
    "holds its two bottom plates on VREFP and VREFN, or the reverse, and on VCM in reset. The array has 31",
    "thermometer units over a 5-bit split-capacitor LSB section whose bridge is one unit (cap_mim_m3_1,",
    "5 × 5 um). A two-stage Miller OTA with resistive-sense CMFB and 40-unit feedback capacitors holds the",
    "top plates at virtual ground, so each output holds a code for a whole period and the charge injected",
    "per sample follows the code change. The input register takes the code on PH1, the decoder turns the",
    "thermometer slots on in a common-centroid order, and the output register switches the array on PH2.",
]

PINS = [
    "## Pins",
    "",
    "| pin | direction | description |",
    "|---|---|---|",
    "| VDD, VSS | supply | 1.62 V to 1.98 V |",
    "| VREFP, VREFN | input | references, 1.3 V and 0.3 V; the span follows VREFP - VREFN |",
    "| VCM | input | common mode of the outputs and park level of the plates, 0.8 V |",
    "| CLK | input | 1 MHz, 50% duty; the clock generator makes the non-overlapping PH1 and PH2 |",
    "| code[9:0] | input | offset-binary code, taken on PH1 rising |",
    "| rst_n | input | asynchronous reset, low active; parks the plates and closes the reset paths at once |",
    "| OUTP, OUTN | output | differential output, VCM ± 0.4 V each at full scale, into the injection capacitors |",
    "",
]

CONDITIONS = [
    "## Operating conditions",
    "",
    "| condition | value |",
    "|---|---|",
    "| supply | 1.62 V to 1.98 V |",
    "| temperature | -20 C to 85 C |",
    "| references | VREFP 1.3 V, VREFN 0.3 V, VCM 0.8 V, each through 50 Ohm and 1 nH in the testbenches |",
    "| clock | 1 MHz, 50% duty, 1 ns edges, through 50 Ohm and 1 nH |",
    "| load per output | 2 pF into a TIA input of 300 Ohm to 0.9 V in parallel with 2 pF |",
    "| full-scale span | 1.598 V differential, 1 LSB = 1.5625 mV |",
    "| reset | rst_n low for at least one clock edge; RSTA is released on the fourth PH1 rising edge after rst_n rises (three to four periods), PARK on the next PH2 rising edge |",
    "",
]


if __name__ == "__main__":
    sys.exit(main())
