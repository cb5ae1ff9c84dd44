"""Parasitic figures of the LSB node and the feeds, read from the extracted array and a lone drawn unit."""

import argparse
import collections
import pathlib
import re
import sys
import time

from .measure import MeasurementError

THERMO = 31
LSB_BITS = 5
MIM = "sky130_fd_pr__cap_mim_m3_1"
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afp]?)F?$", re.I)


def parse_value(text):
    match = VALUE.match(text)
    if not match:
        raise MeasurementError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_netlist(path):
    """Wire capacitances summed by unordered net pair, and the MIM units as (top, bottom) pairs."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    wires = collections.defaultdict(float)
    units = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) < 4:
                raise MeasurementError(f"garbled capacitor line: {line}")
            first, second = fields[1], fields[2]
            if first != second:
                wires[frozenset((first, second))] += parse_value(fields[3])
        elif kind == "X" and MIM in fields:
            position = fields.index(MIM)
            if position != 3:
                raise MeasurementError(f"MIM unit without two plates: {line}")
            units.append((fields[1], fields[2]))
    if not units:
        raise MeasurementError(f"{path} holds no {MIM} unit")
    return wires, units


def coupling(wires, first, second):
    return wires.get(frozenset((first, second)), 0.0)


def own_plate(path):
    """Capacitance between the two plates of a lone drawn unit, beside its MIM device."""
    wires, units = read_netlist(path)
    if len(units) != 1:
        raise MeasurementError(f"{path} should hold one unit, not {len(units)}")
    top, bottom = units[0]
    value = coupling(wires, top, bottom)
    if value <= 0:
        raise MeasurementError(f"{path} has no capacitance between the unit's plates")
    return value


def side_figures(wires, units, side, own):
    """Figures of one half, in fF. Ports are BOT<side>k and VG<side>; slots 0 to 30 are thermometer
    units and 31 to 35 LSB bits 0 to 4. The LSB node is found as the top plate of the LSB units."""
    vg = f"VG{side}"
    bottoms = [f"BOT{side}{k}" for k in range(THERMO + LSB_BITS)]
    lsb_tops = {top for top, bottom in units if bottom in bottoms[THERMO:]}
    if len(lsb_tops) != 1:
        raise MeasurementError(f"side {side}: LSB units share no single top plate ({sorted(lsb_tops)})")
    lsb = lsb_tops.pop()
    bridges = [unit for unit in units if unit == (lsb, vg)]
    if len(bridges) != 1:
        raise MeasurementError(f"side {side}: expected one bridge from {lsb} to {vg}, found {len(bridges)}")
    counts = collections.Counter(units)
    for slot in range(THERMO):
        if counts[(vg, bottoms[slot])] != 1:
            raise MeasurementError(f"side {side}: slot {slot} is not one unit under {vg}")
    for bit in range(LSB_BITS):
        if counts[(lsb, bottoms[THERMO + bit])] != 2 ** bit:
            raise MeasurementError(f"side {side}: LSB bit {bit} is not {2 ** bit} units")

    own_nets = set(bottoms[THERMO:]) | {vg, lsb}
    parasitic = sum(value for pair, value in wires.items() if lsb in pair and not pair <= own_nets)
    feed_excess = [coupling(wires, vg, bottoms[slot]) - own for slot in range(THERMO)]
    worst = max(range(THERMO), key=lambda slot: abs(feed_excess[slot]))
    return {
        "lsb_cp_ff": parasitic * 1e15,
        "lsb_cc_ff": (coupling(wires, lsb, vg) - own) * 1e15,
        "thermo_feed_ff": abs(feed_excess[worst]) * 1e15,
        "thermo_feed_slot": worst,
        "lsb_feeds_ff": sum(coupling(wires, vg, bottom) for bottom in bottoms[THERMO:]) * 1e15,
        "own_plate_ff": own * 1e15,
    }


def figures(array_path, unit_path):
    wires, units = read_netlist(array_path)
    own = own_plate(unit_path)
    values = {}
    for side in "PN":
        for name, value in side_figures(wires, units, side, own).items():
            values[f"{name}_{side.lower()}"] = value
    for name in ("lsb_cp_ff", "lsb_cc_ff", "thermo_feed_ff", "lsb_feeds_ff"):
        values[name] = max(abs(values[f"{name}_p"]), abs(values[f"{name}_n"]))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("array", help="extracted netlist of jordac_array")
    parser.add_argument("unit", help="extracted netlist of a lone drawn unit")
    args = parser.parse_args(argv)
    try:
        values = figures(args.array, args.unit)
    except MeasurementError as error:
        print(f"ERROR: extraction: {error}")
        return 1
    values["run_s"] = time.process_time()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
