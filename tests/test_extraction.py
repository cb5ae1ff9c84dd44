import pathlib

import pytest

from jordac import extraction
from jordac.measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
OWN = 2.8e-15
MIM = "sky130_fd_pr__cap_mim_m3_1 l=5 w=5"


# KNOWN NETLISTS
# Every unit carries OWN between its plates, as a drawn unit does, and the bridge carries it from
# the LSB node to VG. The extras planted on top are the figures the measurement must return.
def array_netlist(extras, units=None):
    lines, count = ["* test array", ".subckt jordac_array"], 0
    for side, lsb in (("P", "lsbp"), ("N", "lsbn")):
        vg = f"VG{side}"
        plates = [(vg, f"BOT{side}{slot}") for slot in range(31)]
        plates += [(lsb, f"BOT{side}{31 + bit}") for bit in range(5) for _ in range(2 ** bit)]
        plates.append((lsb, vg))
        for top, bottom in (units or {}).get(side, plates):
            lines.append(f"X{count} {top} {bottom} {MIM}")
            lines.append(f"Cw{count} {bottom} {top} {OWN:.6e}")
            count += 1
    for index, (first, second, value) in enumerate(extras):
        lines.append(f"Cx{index} {first} {second} {value}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(tmp_path, text, name="array.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def figures(tmp_path, extras, units=None):
    return extraction.figures(write(tmp_path, array_netlist(extras, units)), CASES / "unit_own_plate.spice")


def test_own_plate_of_the_lone_unit():
    assert extraction.own_plate(CASES / "unit_own_plate.spice") == pytest.approx(OWN, rel=1e-9)


def test_clean_array_reads_zero(tmp_path):
    values = figures(tmp_path, [])
    for name in ("lsb_cp_ff", "lsb_cc_ff", "thermo_feed_ff", "lsb_feeds_ff"):
        assert values[name] == pytest.approx(0, abs=1e-9)


def test_planted_parasitics(tmp_path):
    extras = [
        ("lsbp", "VSS", "5e-15"), ("RSTA", "lsbp", "1f"), ("lsbp", "BOTP34", "2e-15"),
        ("lsbp", "VGP", "0.1f"), ("VGP", "BOTP7", "0.2f"), ("BOTP33", "VGP", "50a"), ("VGP", "BOTP35", "0.03f"),
        ("lsbp", "BOTP3", "0.25f"),
    ]
    values = figures(tmp_path, extras)
    assert values["lsb_cp_ff_p"] == pytest.approx(6.25)       # VSS, RSTA and a thermometer feed, not its own LSB feed
    assert values["lsb_cc_ff_p"] == pytest.approx(0.1)
    assert values["thermo_feed_ff_p"] == pytest.approx(0.2)
    assert values["thermo_feed_slot_p"] == 7
    assert values["lsb_feeds_ff_p"] == pytest.approx(0.08)
    assert values["lsb_cp_ff_n"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("low, high", [("P", "N"), ("N", "P")])
def test_worst_side_is_reported_in_both_orders(tmp_path, low, high):
    lsb = {"P": "lsbp", "N": "lsbn"}
    extras = [(lsb[low], "VSS", "3f"), (lsb[high], "VSS", "7f"), (f"VG{low}", f"BOT{low}2", "0.4f"),
              (f"VG{high}", f"BOT{high}2", "0.1f")]
    values = figures(tmp_path, extras)
    assert values["lsb_cp_ff"] == pytest.approx(7)
    assert values["thermo_feed_ff"] == pytest.approx(0.4)


def test_light_thermometer_feed_counts_by_magnitude(tmp_path):
    values = figures(tmp_path, [("VGP", "BOTP4", "-0.3f")])
    assert values["thermo_feed_ff"] == pytest.approx(0.3)


# MISSING OR GARBLED INPUT
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        extraction.figures(tmp_path / "none.spice", CASES / "unit_own_plate.spice")


def test_unreadable_value_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures(tmp_path, [("lsbp", "VSS", "five")])


def test_lsb_units_on_two_nodes_fail(tmp_path):
    units = [("VGP", f"BOTP{slot}") for slot in range(31)]
    units += [("lsbp" if bit < 3 else "lsbq", f"BOTP{31 + bit}") for bit in range(5) for _ in range(2 ** bit)]
    units.append(("lsbp", "VGP"))
    with pytest.raises(MeasurementError):
        figures(tmp_path, [], {"P": units})


def test_missing_unit_fails(tmp_path):
    units = [("VGP", f"BOTP{slot}") for slot in range(31)]
    units += [("lsbp", f"BOTP{31 + bit}") for bit in range(5) for _ in range(2 ** bit)][1:]
    units.append(("lsbp", "VGP"))
    with pytest.raises(MeasurementError):
        figures(tmp_path, [], {"P": units})


def test_reference_with_two_units_fails(tmp_path):
    path = write(tmp_path, f"X0 TOP BOT {MIM}\nX1 TOP BOT2 {MIM}\nC0 TOP BOT 2.8f\n", "unit.spice")
    with pytest.raises(MeasurementError):
        extraction.own_plate(path)


def test_command_line_prints_error_on_garbled_input(tmp_path, capsys):
    assert extraction.main([str(write(tmp_path, "garbage\n")), str(CASES / "unit_own_plate.spice")]) == 1
    assert capsys.readouterr().out.startswith("ERROR:")
