"""Parasitic figures of the LSB node and the feeds, read from the extracted array and lone drawn units."""

import argparse
import collections
import pathlib
import re
import sys
import time

from .measure import MeasurementError

THERMO = 31
LSB_BITS = 5
FEEDBACK_UNITS = 40
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESET = "sky130_fd_pr__nfet_01v8"
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afp]?)F?$", re.I)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([pu]?)$", re.I)

# RESET DRAIN JUNCTION
# BSIM4 junction parameters of the kit's nfet_01v8 at tt (sky130_fd_pr__nfet_01v8__tt.pm3.spice, the
# same in every bin), with permod = 1, so the drain perimeter includes the gate edge. The LSB node
# sits at VCM, so the junction is read at 0.8 V of reverse bias.
JUNCTION = {"cj": 1.339749237e-3, "mj": 0.44, "pb": 0.729,            # bottom, F/m2
            "cjsw": 3.67354204e-11, "mjsw": 0.0009, "pbsw": 0.2,     # field-edge sidewall, F/m
            "cjswg": 2.38232788e-10, "mjswg": 0.8, "pbswg": 0.95578}  # gate-edge sidewall, F/m
NODE_VOLTAGE = 0.8

# Top-plate labels of the lone units: a thermometer unit with its strap, and a unit drawn as the bridge is
THERMO_UNIT = "TOP"
BRIDGE_UNIT = "BRIDGE"

BUDGETS = {"lsb_cp_ff": 9.0, "lsb_cc_ff": 0.15, "thermo_feed_ff": 0.15, "lsb_feeds_ff": 0.15, "out_lsb_ff": 0.15}


def parse_value(text):
    match = VALUE.match(text)
    if not match:
        raise MeasurementError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_netlist(path):
    """Wire capacitances summed by unordered net pair, the MIM units as (top, bottom) pairs, and the
    reset transistors as (drain, source, {parameter: text})."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    wires = collections.defaultdict(float)
    units = []
    switches = []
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
        elif kind == "X" and RESET in fields:
            if fields.index(RESET) != 5:
                raise MeasurementError(f"reset transistor without four terminals: {line}")
            parameters = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            switches.append((fields[1], fields[3], parameters))
    if not units:
        raise MeasurementError(f"{path} holds no {MIM} unit")
    return wires, units, switches


def microns(parameters, name):
    """A geometry parameter in um or um2, as the kit's models take it. A p on an area in m2 or a u on a
    length in m gives the same number."""
    match = NUMBER.match(parameters.get(name, ""))
    if not match:
        raise MeasurementError(f"reset transistor has no readable {name} ({parameters.get(name)!r})")
    return float(match.group(1))


def drain_junction(switches, node):
    """Junction capacitance in F of the one reset transistor's diffusion on node, at NODE_VOLTAGE."""
    found = [(parameters, "d" if drain == node else "s") for drain, source, parameters in switches
             if node in (drain, source)]
    if len(found) != 1:
        raise MeasurementError(f"expected one reset transistor on {node}, found {len(found)}")
    parameters, terminal = found[0]
    area = microns(parameters, f"a{terminal}") * 1e-12
    perimeter = microns(parameters, f"p{terminal}") * 1e-6
    width = microns(parameters, "w") * 1e-6
    if area <= 0 or perimeter < width:
        raise MeasurementError(f"reset transistor on {node} has a{terminal} = {area} and p{terminal} = {perimeter}")

    def part(size, c, m, pb):
        return size * JUNCTION[c] * (1 + NODE_VOLTAGE / JUNCTION[pb]) ** -JUNCTION[m]

    return (part(area, "cj", "mj", "pb") + part(perimeter - width, "cjsw", "mjsw", "pbsw")
            + part(width, "cjswg", "mjswg", "pbswg"))


def coupling(wires, first, second):
    return wires.get(frozenset((first, second)), 0.0)


def own_plate(path, top=THERMO_UNIT):
    """Capacitance between the two plates of the lone drawn unit whose top plate is labelled top, beside
    its MIM device."""
    wires, units, _ = read_netlist(path)
    found = [unit for unit in units if unit[0] == top]
    if len(found) != 1:
        raise MeasurementError(f"{path} should hold one unit with its top plate on {top}, not {len(found)}")
    bottom = found[0][1]
    value = coupling(wires, top, bottom)
    if value <= 0:
        raise MeasurementError(f"{path} has no capacitance between the unit's plates")
    return value


def side_figures(wires, units, switches, side, own, bridge_own):
    """Figures of one half, in fF. Ports are BOT<side>k, VG<side> and the outputs; slots 0 to 30 are
    thermometer units and 31 to 35 LSB bits 0 to 4. The LSB node is found as the top plate of the LSB
    units, and CF of the P half runs from VGP to OUTN. A thermometer feed is read against the strapped
    unit's own-plate figure (own), and Cc against that of a unit drawn as the bridge is (bridge_own)."""
    vg = f"VG{side}"
    outputs = ("OUTP", "OUTN")
    feedback = "OUTN" if side == "P" else "OUTP"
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
    if counts[(vg, feedback)] != FEEDBACK_UNITS:
        raise MeasurementError(f"side {side}: CF is {counts[(vg, feedback)]} units from {vg} to {feedback}, "
                               f"not {FEEDBACK_UNITS}")

    own_nets = set(bottoms[THERMO:]) | {vg, lsb}
    wiring = sum(value for pair, value in wires.items() if lsb in pair and not pair <= own_nets)
    junction = drain_junction(switches, lsb)
    feed_excess = [coupling(wires, vg, bottoms[slot]) - own for slot in range(THERMO)]
    worst = max(range(THERMO), key=lambda slot: abs(feed_excess[slot]))
    return {
        "lsb_cp_ff": (wiring + junction) * 1e15,
        "lsb_wiring_ff": wiring * 1e15,
        "lsb_junction_ff": junction * 1e15,
        "lsb_cc_ff": (coupling(wires, lsb, vg) - bridge_own) * 1e15,
        "thermo_feed_ff": abs(feed_excess[worst]) * 1e15,
        "thermo_feed_slot": worst,
        "lsb_feeds_ff": sum(coupling(wires, vg, bottom) for bottom in bottoms[THERMO:]) * 1e15,
        "out_lsb_ff": sum(coupling(wires, lsb, output) for output in outputs) * 1e15,
        "own_plate_ff": own * 1e15,
        "bridge_own_plate_ff": bridge_own * 1e15,
    }


def figures(array_path, unit_path):
    wires, units, switches = read_netlist(array_path)
    own = own_plate(unit_path, THERMO_UNIT)
    bridge_own = own_plate(unit_path, BRIDGE_UNIT)
    values = {}
    for side in "PN":
        for name, value in side_figures(wires, units, switches, side, own, bridge_own).items():
            values[f"{name}_{side.lower()}"] = value
    for name in ("lsb_cp_ff", "lsb_wiring_ff", "lsb_cc_ff", "thermo_feed_ff", "lsb_feeds_ff", "out_lsb_ff"):
        values[name] = max(abs(values[f"{name}_p"]), abs(values[f"{name}_n"]))
    return values


def verdicts(values):
    """One line a budget, worse side against its limit."""
    return [f"{name}: {values[name]:.3f} fF against {limit:g} fF, {'met' if values[name] <= limit else 'unmet'}"
            for name, limit in BUDGETS.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("array", help="extracted netlist of jordac_array")
    parser.add_argument("unit", help="extracted netlist of the lone drawn units, a thermometer unit and a bridge")
    args = parser.parse_args(argv)
    try:
        values = figures(args.array, args.unit)
    except MeasurementError as error:
        print(f"ERROR: extraction: {error}")
        return 1
    values["run_s"] = time.process_time()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(verdicts(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
