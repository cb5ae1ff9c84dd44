"""The model testbench: block runs for the model's parameters, the Icarus model, and one transistor dnl record."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from . import array_post, floorplan, multitone
from .dnl_post import levels
from .measure import LSB_BITS, THERMO, MeasurementError, linearity, major_carries, read_wrdata, sample, worst
from .spectrum import analyse, error_spectrum, read_record, spur_line

ROOT = pathlib.Path.cwd()
ELEMENTS = THERMO + LSB_BITS
CELL_INCLUDE = re.compile(r"^\.include\s+\.\./cells/(\w+)\.spice\s*$", re.M | re.I)
# An operating point that only a transient start found is not one that an ac run can use.
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b.*$|^.*source stepping failed.*$", re.M | re.I)
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Array bench timing (benches/array.sp)
ARRAY_FIRST_STEP = 0.3e-6
ARRAY_STEP = 40e-9
BEFORE_EDGE = 2e-9

# Transfer sweep timing (benches/model_transfer.sp)
SWEEP_START = 10e-6
SWEEP_TIME = 1e-3

# Step bench timing (benches/model_step.sp)
STEP_UP = 300e-9
STEP_DOWN = 800e-9
TRANSFER_POINTS = 401
TRANSFER_SPAN = 0.9                      # the transfer table covers vod within +- this, V

SAMPLE_RATE = 1e6
SINE_SAMPLES = 8192
SINE_CYCLES = 409


# SIMULATIONS

def prepare_deck(source, folder, header, netlist, kit_cells=False):
    """A bench deck with the corner's header and the signoff netlist in place of its own cell includes.
    The top-level jordac subcircuit is not a listed cell and stays, from the project."""
    text = pathlib.Path(source).read_text()
    title, body = text.split("\n", 1)

    def include(match):
        return f".include {ROOT / 'cells' / 'jordac.spice'}" if match[1] == "jordac" else ""

    lines = [title, f".include {header}", f".include {netlist}"]
    if kit_cells:
        lines.append(f".include {pathlib.Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / KIT_CELLS}")
    deck = folder / pathlib.Path(source).name
    deck.write_text("\n".join(lines) + "\n" + CELL_INCLUDE.sub(include, body))
    return deck


def run(command, folder, log):
    """Run one tool in folder; a non-zero exit or an error line in its log stops the testbench."""
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    errors = [match[0] for match in NGSPICE_ERROR.finditer(text)] if command[0] == "ngspice" else []
    if result.returncode != 0 or errors:
        raise MeasurementError(f"{' '.join(command)} failed (exit {result.returncode}): "
                               f"{errors[0] if errors else text.strip().splitlines()[-1:]}")
    return text


def ngspice(deck, folder):
    return run(["ngspice", "-b", deck.name], folder, deck.with_suffix(".log").name)


# PARAMETERS

def charge_weights(time, charge_p, charge_n):
    """Charge into each VG, pC, of each element in the array bench's order (slots, then LSB bits)."""
    ends = ARRAY_FIRST_STEP + np.arange(ELEMENTS + 1) * ARRAY_STEP - BEFORE_EDGE
    weight_p = np.diff(sample(time, charge_p, ends))
    weight_n = np.diff(sample(time, charge_n, ends))
    if np.any(weight_p <= 0) or np.any(weight_n >= 0):
        raise MeasurementError("an element moved VG the wrong way or not at all")
    return weight_p, weight_n


def transfer_table(time, vid, vod):
    """OTA input that holds each output on a uniform grid of outputs: the mean of the rising and the
    falling sweep, which cancels the input that the OTA needs to follow the ramp."""
    grid = np.linspace(-TRANSFER_SPAN, TRANSFER_SPAN, TRANSFER_POINTS)
    turn = SWEEP_START + SWEEP_TIME
    sweeps = []
    for part, direction in ((time <= turn, 1), (time >= turn, -1)):
        output, needed = vod[part][::direction], vid[part][::direction]
        if len(output) < 100 or not np.all(np.diff(output) > 0):
            raise MeasurementError("the OTA's transfer sweep is short or not monotonic")
        if output[0] > -TRANSFER_SPAN or output[-1] < TRANSFER_SPAN:
            raise MeasurementError(f"the transfer sweep reaches {output[0]:.3f} V to {output[-1]:.3f} V, "
                                   f"short of +-{TRANSFER_SPAN} V")
        sweeps.append(np.interp(grid, output, needed))
    return grid, 0.5 * (sweeps[0] + sweeps[1])


def gain_db(grid, vid_table, at):
    grid, vid_table = np.asarray(grid, float), np.asarray(vid_table, float)
    if len(grid) < 3 or grid.shape != vid_table.shape or not np.all(np.isfinite(vid_table)):
        raise MeasurementError("the transfer table does not match its grid")
    if not grid[0] <= at <= grid[-1]:
        raise MeasurementError(f"{at} V lies outside the transfer table")
    slope = np.interp(at, grid, np.gradient(vid_table, grid))
    if slope <= 0:
        raise MeasurementError(f"the OTA's transfer does not rise at {at} V")
    return 20 * np.log10(1 / slope)


def slew_rate(time, vod, start, end):
    """Steepest 2 ns slope of the differential output inside the 10% to 90% band of a step."""
    before = sample(time, vod, start - BEFORE_EDGE)[0]
    after = sample(time, vod, end - BEFORE_EDGE)[0]
    grid = np.arange(start, end - BEFORE_EDGE, 0.1e-9)
    level = np.interp(grid, time, vod)
    fraction = (level - before) / (after - before)
    slope = np.abs(np.diff(level[::20])) / 2e-9
    inside = (fraction[::20][1:] > 0.1) & (fraction[::20][:-1] < 0.9)
    if not inside.any() or after - before < 1.0:
        raise MeasurementError("the full-scale step did not move the output")
    return slope[inside].max()


def feedback_capacitance(time, charge_p, charge_n):
    """CF of each side in pF, from the array bench's output step after its element steps."""
    values = np.asarray(array_post.feedback_capacitance(time, charge_p, charge_n), float) * 1e12
    if values.shape != (2,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"the array bench gave CF of {values} pF")
    return values[0], values[1]


def reference_swing():
    """VREFP - VREFN of the corner, V."""
    try:
        swing = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    except KeyError as missing:
        raise MeasurementError(f"{missing.args[0]} is not set, so the array's charge has no voltage") from None
    except ValueError as error:
        raise MeasurementError(f"a reference is not a number: {error}") from None
    if not swing > 0:
        raise MeasurementError(f"VREFP - VREFN is {swing} V")
    return swing


def logged(log, name, what):
    """The one positive figure that a block run printed under name."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise MeasurementError(f"the {what} bench printed {len(found)} values of {name}")
    value = float(found[0])
    if not value > 0:
        raise MeasurementError(f"the {what} bench gave {name} = {value}")
    return value


def parameters(folder, ugf_log, cvg_log):
    time, charges = read_wrdata(folder / "array.dat", ["qp", "qn"])
    weight_p, weight_n = charge_weights(time, charges["qp"], charges["qn"])
    cf_p, cf_n = feedback_capacitance(time, charges["qp"], charges["qn"])

    time, sweep = read_wrdata(folder / "model_transfer.dat", ["vid", "vod"])
    grid, vid_table = transfer_table(time, sweep["vid"], sweep["vod"])

    ugf_hz = logged(ugf_log, "ugf_mhz", "OTA") * 1e6
    ota_cin = logged(ugf_log, "ota_cin_pf", "OTA")

    time, waves = read_wrdata(folder / "model_step.dat", ["vod"])
    slew = min(slew_rate(time, waves["vod"], STEP_UP, STEP_DOWN),
               slew_rate(time, -waves["vod"], STEP_DOWN, time[-1]))

    # VG NODE
    # The charge weights and CF miss what VG carries to ground and to quiet nets, which the ac run
    # of the array gives, and the OTA's own input.
    switched = 0.5 * (cf_p + cf_n) + 0.5 * (weight_p.sum() - weight_n.sum()) / reference_swing()
    array_vg = logged(cvg_log, "c_vg_array_pf", "VG capacitance")
    if array_vg < 0.98 * switched:
        raise MeasurementError(f"VG carries {array_vg:.4g} pF in the ac run, less than the "
                               f"{switched:.4g} pF of CF and the charge weights")
    return {
        "weight_p": weight_p, "weight_n": weight_n, "cf_p": cf_p, "cf_n": cf_n,
        "c_vg": array_vg + ota_cin, "c_vg_quiet": array_vg - switched, "ota_cin": ota_cin,
        "grid": grid, "vod_first": grid[0], "vod_step": grid[1] - grid[0], "transfer": vid_table,
        "ugf_hz": ugf_hz, "slew": slew,
    }


def block_runs(folder, header, netlist, corner):
    """The model's parameters from the array and OTA block runs, also written to jordac_model.par."""
    ngspice(prepare_deck(ROOT / "benches/array.sp", folder, header, netlist), folder)
    ngspice(prepare_deck(ROOT / "benches/model_transfer.sp", folder, header, netlist), folder)
    ugf_log = ngspice(prepare_deck(ROOT / "benches/model_ugf.sp", folder, header, netlist), folder)
    cvg_log = ngspice(prepare_deck(ROOT / "benches/model_cvg.sp", folder, header, netlist), folder)
    ngspice(prepare_deck(ROOT / "benches/model_step.sp", folder, header, netlist), folder)
    values = parameters(folder, ugf_log, cvg_log)
    write_parameters(folder / "jordac_model.par", values, corner)
    return values


def play_model(folder, samples, cycles):
    """The model testbench in Icarus: the ramp, the sine record and the multi-tone record."""
    run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "model_tb", "-o", "model.vvp",
         str(ROOT / "benches/model_tb.sv"), str(ROOT / "rtl/jordac_model.sv"),
         str(ROOT / "rtl/jordac_logic.sv")], folder, "iverilog.log")
    run(["vvp", "-n", "model.vvp", f"+samples={samples}", f"+cycles={cycles}", f"+multitone={multitone.CODES_FILE}"],
        folder, "vvp.log")


def write_parameters(path, values, corner):
    sizes = {"weight_p": ELEMENTS, "weight_n": ELEMENTS, "transfer": TRANSFER_POINTS}
    for name in ("weight_p", "weight_n", "transfer", "cf_p", "cf_n", "c_vg", "vod_first", "vod_step", "ugf_hz",
                 "slew"):
        if name not in values:
            raise MeasurementError(f"no model parameter {name}")
        value = np.asarray(values[name], float)
        if value.shape != ((sizes[name],) if name in sizes else ()) or not np.all(np.isfinite(value)):
            raise MeasurementError(f"model parameter {name} is not {sizes.get(name, 1)} finite values")
    lines = [f"# model parameters at {corner}, from the block runs beside this file"]
    for name in ("weight_p", "weight_n", "transfer"):
        lines += [f"{name} {index} {value:.9e}" for index, value in enumerate(values[name])]
    for name in ("cf_p", "cf_n", "c_vg", "vod_first", "vod_step", "ugf_hz", "slew"):
        lines.append(f"{name} 0 {values[name]:.9e}")
    path.write_text("\n".join(lines) + "\n")


# FIGURES

def model_carries(path):
    codes, vod = read_record(path)
    if not np.array_equal(codes, np.arange(len(codes))) or len(codes) != 2 ** 10:
        raise MeasurementError(f"{path} is not a ramp over every code")
    dnl, _ = linearity(vod)
    return major_carries(dnl)


def transistor_carries(path, order):
    time, waves = read_wrdata(path, ["vod"])
    dnl, _ = linearity(levels(time, waves["vod"], order))
    return major_carries(dnl)


def multitone_figures(path, codes_file=multitone.CODES_FILE):
    """The multi-tone record measured on the tones of its codes file, which it must have played."""
    planned, bins = multitone.read_codes(codes_file)
    codes, vod = read_record(path)
    if not np.array_equal(codes, planned):
        raise MeasurementError(f"{path} does not hold the {len(planned)} codes of {codes_file}")
    return multitone.measure(codes, vod, bins)


def agreement(model, transistors):
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if model.shape != (THERMO,) or transistors.shape != (THERMO,):
        raise MeasurementError(f"need the {THERMO} major carries of the model and of the transistors")
    difference, index = worst(model - transistors)
    return abs(difference), index + 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SINE_SAMPLES)
    parser.add_argument("--cycles", type=int, default=SINE_CYCLES)
    parser.add_argument("--no-transistors", action="store_true", help="model and its parameters only")
    args = parser.parse_args(argv)

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    figures = {}
    try:
        # BLOCK RUNS
        values = block_runs(folder, header, netlist, corner)

        # MODEL
        play_model(folder, args.samples, args.cycles)
        codes, vod = read_record(folder / "model_sine.rec")
        spectrum = analyse(vod, args.cycles, fs=SAMPLE_RATE)
        ideal = analyse(codes, args.cycles, fs=SAMPLE_RATE)
        error = error_spectrum(vod, codes, args.cycles, fs=SAMPLE_RATE)
        carries = model_carries(folder / "model_ramp.rec")
        tones = multitone_figures(folder / "model_multitone.rec")

        figures.update({
            "sfdr_dbc": spectrum.sfdr_dbc,
            "ideal_sfdr_dbc": ideal.sfdr_dbc,
            "error_spur_dbc": error.spur_dbc,
            "error_spur_bin": error.spur_bin,
            "error_total_dbc": error.error_dbc,
            "sndr_db": spectrum.sndr_db,
            "thd_dbc": spectrum.thd_dbc,
            "carrier_dbfs": spectrum.carrier_dbfs,
            "model_major_carry_dnl_lsb": abs(worst(carries)[0]),
            "ugf_mhz": values["ugf_hz"] / 1e6,
            "slew_v_per_us": values["slew"] / 1e6,
            "cf_pf": 0.5 * (values["cf_p"] + values["cf_n"]),
            "c_vg_pf": values["c_vg"],
            "c_vg_quiet_pf": values["c_vg_quiet"],
            "ota_cin_pf": values["ota_cin"],
            "gain_mid_db": gain_db(values["grid"], values["transfer"], 0.0),
            "gain_edge_db": min(gain_db(values["grid"], values["transfer"], edge) for edge in (-0.8, 0.8)),
        })
        figures.update(multitone.figures(tones))

        # TRANSISTORS
        if not args.no_transistors:
            ngspice(prepare_deck(ROOT / "benches/dnl.sp", folder, header, netlist, kit_cells=True), folder)
            measured = transistor_carries(folder / "dnl.dat", floorplan.read_order())
            difference, count = agreement(carries, measured)
            figures.update({
                "dnl_agreement_lsb": difference,
                "agreement_worst_count": count,
                "transistor_major_carry_dnl_lsb": abs(worst(measured)[0]),
            })
    except (MeasurementError, ValueError, OSError) as error:
        print(f"ERROR: model: {error}")
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["run_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for spur in spectrum.spurs:
        print(spur_line(spur))
    for spur in ideal.spurs:
        print(spur_line(spur, label="ideal spur"))
    for spur in error.spurs:
        print(spur_line(spur, label="error spur"))
    print("\n".join(multitone.detail_lines(tones)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
