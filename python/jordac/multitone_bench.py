"""The multi-tone record at one corner: the model with its block runs, then the transistor core in segments,
and the two error spectra compared bin by bin."""

import argparse
import concurrent.futures
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from . import floorplan, model_bench, multitone
from .measure import LSB_BITS, MeasurementError, read_wrdata, sample
from .model_bench import ROOT, prepare_deck
from .spectrum import db, read_record

# Segment timing (benches/multitone.sp)
RSTA_FALL = 0.2e-6
PARK_FALL = 0.5e-6
PERIOD = 1e-6
EDGE = 1e-9
BEFORE_EDGE = 2e-9
SEGMENTS = 8
REPLAY = 3                     # earlier codes played before a segment's own


# DRIVE

def element_states(code, order):
    """Input of each thermometer slot and each LSB bit for one code, as the decoder sets them."""
    slots = [0] * len(order)
    for slot in order[:code >> LSB_BITS]:
        slots[slot] = 1
    return slots + [(code >> bit) & 1 for bit in range(LSB_BITS)]


def pwl(levels, vdd="{vdd}"):
    """PWL text of a logic input that takes levels[k] from PARK_FALL + k periods."""
    points = [f"0 {vdd if levels[0] else 0}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = PARK_FALL + index * PERIOD
            points += [f"{start:.9g} {vdd if levels[index - 1] else 0}", f"{start + EDGE:.9g} {vdd if levels[index] else 0}"]
    return "PWL(" + " ".join(points) + ")"


def drive_text(codes, order):
    states = np.array([element_states(int(code), order) for code in codes])
    names = [f"th{slot}" for slot in range(len(order))] + [f"lb{bit}" for bit in range(LSB_BITS)]
    stop = PARK_FALL + len(codes) * PERIOD
    lines = [
        f"* codes {' '.join(str(int(code)) for code in codes)}",
        f".param t_stop={stop:.9g}",
        f".csparam t_stop={stop:.9g}",
        f"VRSTA rsta_in 0 PWL(0 {{vdd}} {RSTA_FALL:.9g} {{vdd}} {RSTA_FALL + EDGE:.9g} 0)",
        f"VPARK park_in 0 PWL(0 {{vdd}} {PARK_FALL:.9g} {{vdd}} {PARK_FALL + EDGE:.9g} 0)",
    ]
    lines += [f"V{name.upper()} {name}_in 0 {pwl(states[:, index])}" for index, name in enumerate(names)]
    return "\n".join(lines) + "\n"


def segments(count, segments=SEGMENTS, replay=REPLAY):
    """(first code, the code indices that the segment plays) of each segment, replay codes first."""
    if count % segments or not 0 <= replay < count:
        raise MeasurementError(f"{count} codes do not split into {segments} segments with {replay} replayed")
    length = count // segments
    return [(start, [(start + offset) % count for offset in range(-replay, length)])
            for start in range(0, count, length)]


def segment_levels(time, vod, played, replay=REPLAY):
    """Held output of each of a segment's own codes, read just before the next code."""
    ends = PARK_FALL + np.arange(replay + 1, played + 1) * PERIOD - BEFORE_EDGE
    return sample(time, vod, ends)


# RUNS

def model_record(folder, header, netlist, corner):
    """The model's multi-tone record, with parameters from block runs at the corner. Its sine record is
    kept short, because only the multi-tone record is read."""
    model_bench.block_runs(folder, header, netlist, corner)
    model_bench.play_model(folder, 64, 3)
    return read_record(folder / "model_multitone.rec")


def run_segment(folder, header, netlist, codes, order):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "multitone_drive.sp").write_text(drive_text(codes, order))
    deck = prepare_deck(ROOT / "benches/multitone.sp", folder, header, netlist, kit_cells=True)
    with open(folder / "multitone.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / "multitone.log").read_text(errors="replace")
    errors = [match[0] for match in model_bench.NGSPICE_ERROR.finditer(text)]
    if done.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed (exit {done.returncode}): "
                               f"{errors[0] if errors else text.strip().splitlines()[-1:]}")
    time, waves = read_wrdata(folder / "multitone.dat", ["vod"])
    return segment_levels(time, waves["vod"], len(codes))


def transistor_record(folder, header, netlist, codes, jobs, count=SEGMENTS, replay=REPLAY):
    order = floorplan.read_order()
    plan = segments(len(codes), count, replay)
    vod = np.full(len(codes), np.nan)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {pool.submit(run_segment, folder / f"segment_{start:03d}", header, netlist, codes[indices], order):
                (start, indices) for start, indices in plan}
        failures = []
        for future in concurrent.futures.as_completed(runs):
            start, indices = runs[future]
            try:
                vod[indices[replay:]] = future.result()
            except (MeasurementError, OSError) as error:
                failures.append(f"segment from code {start}: {error}")
    if failures:
        raise MeasurementError("; ".join(sorted(failures)))
    return vod


# COMPARISON

def compare(model, transistors):
    """Per bin at every tone and product: each error over its own smallest tone, and their difference, in dBc."""
    if model.error.keys() != transistors.error.keys():
        raise MeasurementError("the two records were measured on different tone plans")
    rows = []
    for frequency_bin in sorted(model.error):
        rows.append((frequency_bin, db(abs(model.error[frequency_bin]) ** 2),
                     db(abs(transistors.error[frequency_bin]) ** 2),
                     db(abs(transistors.error[frequency_bin] - model.error[frequency_bin]) ** 2)))
    return rows


def write_record(path, codes, vod):
    path.write_text("".join(f"{index} {int(code)} {value:.9e}\n" for index, (code, value) in enumerate(zip(codes, vod))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    parser.add_argument("--segments", type=int, default=SEGMENTS)
    parser.add_argument("--replay", type=int, default=REPLAY)
    parser.add_argument("--no-model", action="store_true", help="transistor record only")
    args = parser.parse_args(argv)

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    lines = []
    figures = {}
    try:
        codes, bins = multitone.read_codes()
        if not 1 <= args.jobs <= 4:
            raise MeasurementError(f"--jobs {args.jobs} is outside 1 to 4")

        # MODEL
        model = None
        if not args.no_model:
            model_codes, model_vod = model_record(folder, header, netlist, corner)
            if not np.array_equal(model_codes, codes):
                raise MeasurementError("the model did not play the codes of the codes file")
            model = multitone.measure(model_codes, model_vod, bins)
            figures.update(multitone.figures(model, "model_multitone_"))
            lines += multitone.detail_lines(model, "model")

        # TRANSISTORS
        vod = transistor_record(folder, header, netlist, codes, args.jobs, args.segments, args.replay)
        write_record(folder / "transistor_multitone.rec", codes, vod)
        transistors = multitone.measure(codes, vod, bins)
        figures.update(multitone.figures(transistors, "transistor_multitone_"))
        lines += multitone.detail_lines(transistors, "transistor")

        # COMPARISON
        if model is not None:
            rows = compare(model, transistors)
            worst = max(rows, key=lambda row: row[3])
            figures["multitone_difference_dbc"] = worst[3]
            figures["multitone_difference_bin"] = worst[0]
            lines += [f"# bin {frequency_bin} model {model_dbc:.2f} transistor {transistor_dbc:.2f} "
                      f"difference {difference:.2f} dBc" for frequency_bin, model_dbc, transistor_dbc, difference in rows]
    except (MeasurementError, ValueError, OSError) as error:
        print(f"ERROR: multitone: {error}")
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["run_s"] = usage.ru_utime + usage.ru_stime
    figures["segments"] = args.segments
    figures["replay"] = args.replay
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
