import pathlib

import pytest

from jordac import extraction
from jordac.measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
OWN = 2.8e-15
BRIDGE_OWN = 2.75e-15
LONE_UNITS = CASES / "lone_units_own_plate.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1 l=5 w=5"
RESET = "sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15"
# Drain junction of that switch at 0.8 V, worked by hand from the kit's tt parameters:
# 0.1218 um2 x 1.3397 fF/um2 x 2.0974^-0.44 + 1.0 um x 0.036735 fF/um x 5^-0.0009
# + 0.42 um x 0.23823 fF/um x 1.8370^-0.8
JUNCTION_FF = 0.21599


# KNOWN NETLISTS
# Every unit carries OWN between its plates, as a drawn unit does, and the bridge carries BRIDGE_OWN
# from the LSB node to VG, as the lone unit drawn like it does. The extras planted on top are the
# figures the measurement must return.
def array_netlist(extras, units=None, switches=None, bridge_own=BRIDGE_OWN):
    lines, count = ["* test array", ".subckt jordac_array"], 0
    for side, lsb, output in (("P", "lsbp", "OUTN"), ("N", "lsbn", "OUTP")):
        vg = f"VG{side}"
        plates = [(vg, f"BOT{side}{slot}") for slot in range(31)]
        plates += [(lsb, f"BOT{side}{31 + bit}") for bit in range(5) for _ in range(2 ** bit)]
        plates.append((lsb, vg))
        plates += [(vg, output)] * 40
        for top, bottom in (units or {}).get(side, plates):
            own = bridge_own if (top, bottom) == (lsb, vg) else OWN
            lines.append(f"X{count} {top} {bottom} {MIM}")
            lines.append(f"Cw{count} {bottom} {top} {own:.6e}")
            count += 1
    default = [f"XR{side} VCM RSTA {lsb} VSS {RESET}" for side, lsb in (("p", "lsbp"), ("n", "lsbn"))]
    lines += default if switches is None else switches
    for index, (first, second, value) in enumerate(extras):
        lines.append(f"Cx{index} {first} {second} {value}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(tmp_path, text, name="array.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def figures(tmp_path, extras, units=None, switches=None, bridge_own=BRIDGE_OWN):
    return extraction.figures(write(tmp_path, array_netlist(extras, units, switches, bridge_own)), LONE_UNITS)


def p_units(lsb_top="lsbp", cf=40):
    units = [("VGP", f"BOTP{slot}") for slot in range(31)]
    units += [(lsb_top, f"BOTP{31 + bit}") for bit in range(5) for _ in range(2 ** bit)]
    units.append(("lsbp", "VGP"))
    return units + [("VGP", "OUTN")] * cf


def test_own_plate_of_the_lone_unit():
    assert extraction.own_plate(CASES / "unit_own_plate.spice") == pytest.approx(OWN, rel=1e-9)


def test_own_plate_of_each_lone_unit():
    assert extraction.own_plate(LONE_UNITS, "TOP") == pytest.approx(OWN, rel=1e-9)
    assert extraction.own_plate(LONE_UNITS, "BRIDGE") == pytest.approx(BRIDGE_OWN, rel=1e-9)


def test_cc_is_read_against_the_bridge_drawn_alone(tmp_path):
    # A bridge that carries the strapped unit's figure reads the 0.05 fF between the two lone units as Cc,
    # while the feeds are still read against the strapped unit.
    values = figures(tmp_path, [("VGP", "BOTP7", "0.2f")], bridge_own=OWN)
    assert values["lsb_cc_ff_p"] == pytest.approx(0.05, rel=1e-6)
    assert values["thermo_feed_ff_p"] == pytest.approx(0.2, rel=1e-6)
    assert values["own_plate_ff_p"] == pytest.approx(2.8)
    assert values["bridge_own_plate_ff_p"] == pytest.approx(2.75)


def test_bridge_lighter_than_its_lone_unit_reads_negative(tmp_path):
    values = figures(tmp_path, [], bridge_own=2.7e-15)
    assert values["lsb_cc_ff_n"] == pytest.approx(-0.05, rel=1e-6)
    assert values["lsb_cc_ff"] == pytest.approx(0.05, rel=1e-6)


def test_unit_netlist_without_the_bridge_fails(tmp_path):
    with pytest.raises(MeasurementError):
        extraction.figures(write(tmp_path, array_netlist([])), CASES / "unit_own_plate.spice")


def test_clean_array_reads_only_the_junction(tmp_path):
    values = figures(tmp_path, [])
    for name in ("lsb_wiring_ff", "lsb_cc_ff", "thermo_feed_ff", "lsb_feeds_ff", "out_lsb_ff"):
        assert values[name] == pytest.approx(0, abs=1e-9)
    assert values["lsb_cp_ff"] == pytest.approx(JUNCTION_FF, rel=1e-3)
    assert values["lsb_junction_ff_n"] == pytest.approx(JUNCTION_FF, rel=1e-3)


def test_junction_is_read_on_the_terminal_at_the_node(tmp_path):
    # Magic may write the LSB node as drain or source; the other diffusion here is four times larger.
    switch = "sky130_fd_pr__nfet_01v8 ad=0.4872 pd=2.84 as=0.1218 ps=1.42 w=0.42 l=0.15"
    values = figures(tmp_path, [], switches=[f"XRP VCM RSTA lsbp VSS {switch}", f"XRN lsbn RSTA VCM VSS {RESET}"])
    assert values["lsb_junction_ff_p"] == pytest.approx(JUNCTION_FF, rel=1e-3)
    assert values["lsb_junction_ff_n"] == pytest.approx(JUNCTION_FF, rel=1e-3)


def test_junction_grows_with_the_drain(tmp_path):
    switch = "sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.42 as=0.1218 ps=1.42 w=0.42 l=0.15"
    values = figures(tmp_path, [], switches=[f"XRP lsbp RSTA VCM VSS {switch}", f"XRN lsbn RSTA VCM VSS {RESET}"])
    assert values["lsb_junction_ff_p"] == pytest.approx(JUNCTION_FF + 0.11780 + 0.03668, rel=1e-4)
    assert values["lsb_cp_ff"] == pytest.approx(values["lsb_junction_ff_p"])


def test_planted_parasitics(tmp_path):
    extras = [
        ("lsbp", "VSS", "5e-15"), ("RSTA", "lsbp", "1f"), ("lsbp", "BOTP34", "2e-15"),
        ("lsbp", "VGP", "0.1f"), ("VGP", "BOTP7", "0.2f"), ("BOTP33", "VGP", "50a"), ("VGP", "BOTP35", "0.03f"),
        ("lsbp", "BOTP3", "0.25f"),
    ]
    values = figures(tmp_path, extras)
    assert values["lsb_wiring_ff_p"] == pytest.approx(6.25)   # VSS, RSTA and a thermometer feed, not its own LSB feed
    assert values["lsb_cp_ff_p"] == pytest.approx(6.25 + JUNCTION_FF, rel=1e-4)
    assert values["lsb_cc_ff_p"] == pytest.approx(0.1)
    assert values["thermo_feed_ff_p"] == pytest.approx(0.2)
    assert values["thermo_feed_slot_p"] == 7
    assert values["lsb_feeds_ff_p"] == pytest.approx(0.08)
    assert values["lsb_wiring_ff_n"] == pytest.approx(0, abs=1e-9)


def test_outputs_coupling_to_the_lsb_node(tmp_path):
    values = figures(tmp_path, [("lsbp", "OUTN", "0.05f"), ("OUTP", "lsbp", "0.02f"), ("lsbn", "OUTP", "0.3f")])
    assert values["out_lsb_ff_p"] == pytest.approx(0.07)
    assert values["out_lsb_ff_n"] == pytest.approx(0.3)
    assert values["out_lsb_ff"] == pytest.approx(0.3)
    assert values["lsb_wiring_ff_p"] == pytest.approx(0.07)


@pytest.mark.parametrize("low, high", [("P", "N"), ("N", "P")])
def test_worst_side_is_reported_in_both_orders(tmp_path, low, high):
    lsb = {"P": "lsbp", "N": "lsbn"}
    extras = [(lsb[low], "VSS", "3f"), (lsb[high], "VSS", "7f"), (f"VG{low}", f"BOT{low}2", "0.4f"),
              (f"VG{high}", f"BOT{high}2", "0.1f")]
    extras += [(lsb[low], "OUTP", "0.02f"), (lsb[high], "OUTN", "0.2f")]
    values = figures(tmp_path, extras)
    assert values["lsb_cp_ff"] == pytest.approx(7.2 + JUNCTION_FF, rel=1e-4)
    assert values["thermo_feed_ff"] == pytest.approx(0.4)
    assert values["out_lsb_ff"] == pytest.approx(0.2)


def test_budgets_are_judged_on_the_whole_node(tmp_path):
    values = figures(tmp_path, [("lsbp", "VSS", "8.9f")])
    lines = extraction.verdicts(values)
    assert values["lsb_wiring_ff"] < 9 < values["lsb_cp_ff"]
    assert lines[0] == f"lsb_cp_ff: {8.9 + JUNCTION_FF:.3f} fF against 9 fF, unmet"
    assert all(line.endswith(", met") for line in lines[1:])


def test_light_thermometer_feed_counts_by_magnitude(tmp_path):
    values = figures(tmp_path, [("VGP", "BOTP4", "-0.3f")])
    assert values["thermo_feed_ff"] == pytest.approx(0.3)


# MISSING OR GARBLED INPUT
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        extraction.figures(tmp_path / "none.spice", LONE_UNITS)


def test_unreadable_value_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures(tmp_path, [("lsbp", "VSS", "five")])


def test_lsb_units_on_two_nodes_fail(tmp_path):
    units = [("VGP", f"BOTP{slot}") for slot in range(31)]
    units += [("lsbp" if bit < 3 else "lsbq", f"BOTP{31 + bit}") for bit in range(5) for _ in range(2 ** bit)]
    units.append(("lsbp", "VGP"))
    with pytest.raises(MeasurementError):
        figures(tmp_path, [], {"P": units + [("VGP", "OUTN")] * 40})


def test_missing_unit_fails(tmp_path):
    units = p_units()
    units.remove(("lsbp", "BOTP31"))
    with pytest.raises(MeasurementError):
        figures(tmp_path, [], {"P": units})


@pytest.mark.parametrize("count", [0, 39])
def test_missing_feedback_unit_fails(tmp_path, count):
    with pytest.raises(MeasurementError):
        figures(tmp_path, [], {"P": p_units(cf=count)})


def test_missing_reset_transistor_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures(tmp_path, [], switches=[f"XRN lsbn RSTA VCM VSS {RESET}"])


def test_reset_transistor_without_its_drain_area_fails(tmp_path):
    switch = "sky130_fd_pr__nfet_01v8 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15"
    with pytest.raises(MeasurementError):
        figures(tmp_path, [], switches=[f"XRP lsbp RSTA VCM VSS {switch}", f"XRN lsbn RSTA VCM VSS {RESET}"])


def test_reference_with_two_units_fails(tmp_path):
    path = write(tmp_path, f"X0 TOP BOT {MIM}\nX1 TOP BOT2 {MIM}\nC0 TOP BOT 2.8f\n", "unit.spice")
    with pytest.raises(MeasurementError):
        extraction.own_plate(path)


def test_command_line_prints_both_own_plate_figures(tmp_path, capsys):
    assert extraction.main([str(write(tmp_path, array_netlist([]))), str(LONE_UNITS)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["own_plate_ff_p"]) == pytest.approx(2.8)
    assert float(lines["bridge_own_plate_ff_n"]) == pytest.approx(2.75)
    assert float(lines["lsb_cc_ff"]) == pytest.approx(0, abs=1e-9)


def test_command_line_prints_error_on_garbled_input(tmp_path, capsys):
    assert extraction.main([str(write(tmp_path, "garbage\n")), str(LONE_UNITS)]) == 1
    assert capsys.readouterr().out.startswith("ERROR:")
