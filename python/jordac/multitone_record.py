"""doc/multitone.md from the log of make multitone, a failed run included."""

import pathlib
import re
import sys
import textwrap

from . import multitone
from .measure import MeasurementError

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
TONE = re.compile(r"^# (model|transistor) tone (\d) bin (\d+) at \S+ Hz: (\S+) V peak, (\S+) deg, "
                  r"gain error (\S+) dB, phase error (\S+) deg$", re.M)
BIN = re.compile(r"^# bin (\d+) model (\S+) transistor (\S+) difference (\S+) dBc$", re.M)
ERROR = re.compile(r"^ERROR: (.*)$", re.M)
SCHEMATIC = re.compile(r"Schematic of ([\w, ]+?)(?:;|\.|$)", re.M)
COUNTS = {5: "five"}
CELLS = ["jordac_element", "jordac_array", "jordac_fb", "jordac_ota", "jordac_bias", "jordac_clkgen"]
NEEDED = {f"{side}_multitone_{name}" for side in ("model", "transistor")
          for name in ("spur_dbc", "spur_bin", "ideal_spur_dbc", "gain_error_db", "phase_error_deg")}
NEEDED |= {"multitone_difference_dbc", "multitone_difference_bin", "segments", "replay", "run_s"}


def read_run(folder, corner):
    """Date, commit, view, figures, tone and bin lines of one corner's run, and why it failed (None if it did not)."""
    log = folder / f"{corner}.log"
    run = {"corner": corner, "date": None, "commit": None, "view": None, "cpu_s": None, "figures": {}, "tones": [],
           "bins": [], "failure": None}
    if not log.exists():
        run["failure"] = f"no log {log}"
        return run
    text = log.read_text(errors="replace")
    date = re.search(r"^date (.*)$", text, re.M)
    commit = re.search(r"^commit (.*)$", text, re.M)
    cpu = re.search(r"^cpu_s (\S+) (\S+)$", text, re.M)
    status = re.search(r"^exit (\d+)$", text, re.M)
    schematic = SCHEMATIC.search(text)
    output = folder / corner / "spec" / "multitone" / corner / "command.log"
    command = output.read_text(errors="replace") if output.exists() else ""

    run["date"] = date[1] if date else "unknown date"
    run["commit"] = commit[1] if commit else "unknown commit"
    run["cpu_s"] = float(cpu[1]) + float(cpu[2]) if cpu else None
    if schematic:
        drawn = [cell for cell in CELLS if cell not in {name.strip() for name in schematic[1].split(",")}]
        run["view"] = (f"extracted {', '.join(drawn)}" if drawn else "schematic") + \
            f", schematic {schematic[1].strip()}"
    elif status:
        run["view"] = "extracted " + ", ".join(CELLS)
    run["figures"] = {name: float(value) for name, value in FIGURE.findall(command)}
    run["tones"] = TONE.findall(command)
    run["bins"] = [(int(frequency_bin), float(model), float(transistor), float(difference))
                   for frequency_bin, model, transistor, difference in BIN.findall(command)]
    if not status:
        run["failure"] = "the run did not finish"
    elif ERROR.search(command):
        run["failure"] = ERROR.search(command)[1]
    elif status[1] != "0":
        run["failure"] = f"signoff sim exited {status[1]}"
    elif not NEEDED <= run["figures"].keys():
        run["failure"] = f"no {', '.join(sorted(NEEDED - run['figures'].keys()))} was printed"
    return run


def paragraph(text):
    """Text wrapped at 100 columns, never inside a code span."""
    text = re.sub(r"`[^`]*`", lambda span: span[0].replace(" ", "\0"), text)
    return textwrap.fill(text, width=100, break_on_hyphens=False).replace("\0", " ").splitlines() + [""]


def plan_lines(codes_file):
    codes, bins = multitone.read_codes(codes_file)
    header = codes_file.read_text().splitlines()
    phases = next(line.split()[2:] for line in header if line.startswith("# phases_deg"))
    amplitude, crest = next(line.split()[2:5:2] for line in header if line.startswith("# amplitude_codes"))
    ideal = multitone.measure(codes, codes.astype(float), bins)
    kilohertz = [frequency_bin * multitone.SAMPLE_RATE / multitone.SAMPLES / 1e3 for frequency_bin in bins]
    lines = paragraph(
        f"The excitation plays {COUNTS.get(len(bins), len(bins))} tones on the grid of a {multitone.SAMPLES}-sample record at "
        f"{multitone.SAMPLE_RATE / 1e6:g} MS/s ({kilohertz[0] / bins[0]:.3f} kHz a bin), from bin {bins[0]} "
        f"({kilohertz[0]:.1f} kHz) to bin {bins[-1]} ({kilohertz[-1]:.1f} kHz). The bins are placed so that no "
        "second- or third-order product of the tones lands on a tone, with aliases folded about fs/2. The phases "
        "are Schroeder's, and the sum peaks at 0.9 full scale about midscale before it is rounded to 10-bit codes. "
        f"`python -m jordac.multitone` writes the {multitone.SAMPLES} codes to benches/multitone_codes.txt, which "
        "the model testbench, the transistor record and the tests all read.")
    lines += [
        "| tone | bin | frequency (kHz) | phase (deg) | amplitude (codes) |",
        "|---|---|---|---|---|",
    ]
    for index, (frequency_bin, frequency, phase) in enumerate(zip(bins, kilohertz, phases)):
        lines.append(f"| f{index + 1} | {frequency_bin} | {frequency:.2f} | {float(phase):.0f} | {float(amplitude):.2f} |")
    lines.append("")
    lines += paragraph(
        f"The sum has a crest factor of {float(crest):.2f} on its {multitone.SAMPLES} samples and spans codes "
        f"{codes.min()} to {codes.max()}. The {len(multitone.products(bins))} bins that hold a second- or "
        "third-order product, aliases included, are all off the tones. The ideal codes' worst bin off the tones "
        f"is bin {ideal.ideal_spur_bin} at {ideal.ideal_spur_dbc:.1f} dBc, the floor that 10-bit quantisation "
        "alone sets.")
    return lines, bins


def report(folder, corners, codes_file=multitone.CODES_FILE):
    runs = [read_run(folder, corner) for corner in corners]
    plan, bins = plan_lines(codes_file)
    products = multitone.products(bins)
    lines = ["# Multi-tone excitation", ""] + plan + ["## Measurement", ""]
    lines += paragraph(
        f"A record holds the {multitone.SAMPLES} held outputs, each read 2 ns before the next code, and their "
        f"codes. The measurement refuses a record that is not {multitone.SAMPLES} samples long or whose tones "
        "leak into their neighbours. It fits gain and offset of the output to the codes by least squares and "
        "takes the spectrum of the output minus the fitted codes.")
    lines += [
        "- multitone_spur_dbc is the worst error bin at a product bin, relative to the smallest tone of the",
        "  output.",
        "- multitone_ideal_spur_dbc is the worst bin of the ideal codes off the tones, relative to their",
        "  smallest tone.",
        "- multitone_gain_error_db and multitone_phase_error_deg are the worst of the five tones' gain and",
        "  phase against the ideal zero-order hold, the output's complex amplitude at the tone over that of",
        "  the codes times the fitted gain.",
        "",
        "## Transistor record",
        "",
    ]
    lines += paragraph(
        "`make multitone` runs benches/multitone.toml, which includes the project's configuration, so every "
        "block that has a layout key there is simulated extracted. The bench first makes the model's parameters "
        "from block runs at the corner, as the model testbench does, and plays the codes on the model. It then "
        "plays the same codes on the transistor core (benches/multitone.sp) with the element inputs driven "
        "directly through logic output cells, in the decoder's switching order from rtl/jordac_order.svh. We "
        "drive the elements rather than run the logic in d_cosim because the decoder is checked on its own, a "
        "segment then needs no reset sequence of four clock periods, and the clock generator stays still, so "
        "that no clock edge costs time steps.")
    lines += paragraph(
        "The output holds a level that the current code alone sets once it has settled, because every plate is "
        "driven and CF keeps its charge. The record is therefore split into segments that run in parallel. Each "
        "starts from the same reset, with PARK falling on the first of a few earlier codes that it replays "
        "before its own, so every recorded code follows the same codes as in the whole record. The model plays "
        "the record after its last four codes for the same reason.")

    for run in runs:
        figures = run["figures"]
        lines += [f"## Results at {run['corner']}", ""]
        if run["failure"]:
            lines += [f"The run of {run['date'] or 'unknown date'} on {run['commit'] or 'an unknown commit'} "
                      f"failed: {run['failure']}.", ""]
            if not NEEDED <= figures.keys():
                continue
        view = run["view"] or "view not recorded"
        lines += [
            "| run | |",
            "|---|---|",
            f"| date (UTC) | {run['date']} |",
            f"| commit | {run['commit']} |",
            f"| corner | {run['corner']} |",
            f"| view | {view}; the model's parameters come from block runs of the same view |",
            f"| segments | {figures['segments']:.0f}, each replaying {figures['replay']:.0f} earlier codes |",
            f"| CPU time | {figures['run_s']:.0f} s in the bench's tools"
            + (f", {run['cpu_s']:.0f} s with signoff's own work |" if run["cpu_s"] else " |"),
            "",
            "| figure | model | transistors |",
            "|---|---|---|",
            f"| multitone_spur_dbc (bin) | {figures['model_multitone_spur_dbc']:.1f} ({figures['model_multitone_spur_bin']:.0f}) "
            f"| {figures['transistor_multitone_spur_dbc']:.1f} ({figures['transistor_multitone_spur_bin']:.0f}) |",
            f"| multitone_ideal_spur_dbc | {figures['model_multitone_ideal_spur_dbc']:.1f} "
            f"| {figures['transistor_multitone_ideal_spur_dbc']:.1f} |",
            f"| multitone_gain_error_db | {figures['model_multitone_gain_error_db']:.4f} "
            f"| {figures['transistor_multitone_gain_error_db']:.4f} |",
            f"| multitone_phase_error_deg | {figures['model_multitone_phase_error_deg']:.3f} "
            f"| {figures['transistor_multitone_phase_error_deg']:.3f} |",
            f"| largest difference of the errors, dBc (bin) | | {figures['multitone_difference_dbc']:.1f} "
            f"({figures['multitone_difference_bin']:.0f}) |",
            "",
            "Each tone against the fitted codes:",
            "",
            "| tone | bin | model gain error (dB) | model phase error (deg) | transistor gain error (dB) | "
            "transistor phase error (deg) |",
            "|---|---|---|---|---|---|",
        ]
        tones = {(side, int(index)): (gain, phase) for side, index, _, _, _, gain, phase in run["tones"]}
        for index, frequency_bin in enumerate(bins, 1):
            model = tones.get(("model", index), ("", ""))
            transistor = tones.get(("transistor", index), ("", ""))
            lines.append(f"| f{index} | {frequency_bin} | {model[0]} | {model[1]} | {transistor[0]} | {transistor[1]} |")
        lines += [
            "",
            "### Error bin by bin",
            "",
            "Each error is taken over its own record's smallest tone. The difference is the error of the",
            "transistors less that of the model, as phasors, over the same tone.",
            "",
        ]
        lines += ["| bin | frequency (kHz) | tone or product | model error (dBc) | transistor error (dBc) | "
                  "difference (dBc) |", "|---|---|---|---|---|---|"]
        for frequency_bin, model, transistor, difference in run["bins"]:
            what = f"f{bins.index(frequency_bin) + 1}" if frequency_bin in bins else products.get(frequency_bin, "")
            lines.append(f"| {frequency_bin} | {frequency_bin * multitone.SAMPLE_RATE / multitone.SAMPLES / 1e3:.2f} | "
                         f"{what} | {model:.1f} | {transistor:.1f} | {difference:.1f} |")
        lines.append("")

    failed = [run for run in runs if run["failure"]]
    lines += ["Failed runs: " + "; ".join(f"{run['corner']} ({run['failure']})" for run in failed) + "."
              if failed else "Every run finished.", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) < 2:
        print("usage: python -m jordac.multitone_record FOLDER CORNER...", file=sys.stderr)
        return 2
    try:
        print(report(pathlib.Path(argv[0]), argv[1:]), end="")
    except MeasurementError as error:
        print(f"ERROR: multitone_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
