import pathlib

import klayout.db as db
import pytest

from jordac import drawn, floorplan

GDS = pathlib.Path(__file__).parents[1] / "build" / "layout" / "jordac_array.gds"


@pytest.fixture(scope="module")
def centres():
    assert GDS.exists(), "run make layout first"
    return drawn.plate_centres(GDS)


@pytest.mark.parametrize("side", ["P", "N"])
def test_switched_units_keep_their_centroid(centres, side):
    assert drawn.centroid_drift(centres, side, floorplan.read_order()) < 0.001


@pytest.mark.parametrize("side", ["P", "N"])
def test_lsb_bits_share_one_centre(centres, side):
    def mean(points):
        return [sum(axis) / len(points) for axis in zip(*points)]

    centre = mean(centres[f"BOT{side}35"])
    for bit in (1, 2, 3):
        assert mean(centres[f"BOT{side}{31 + bit}"]) == pytest.approx(centre, abs=0.001)


def test_every_port_reaches_its_units(centres):
    for side in "PN":
        assert [len(centres[f"BOT{side}{slot}"]) for slot in range(31)] == [1] * 31
        assert [len(centres[f"BOT{side}{31 + bit}"]) for bit in range(5)] == [1, 2, 4, 8, 16]
    assert len(centres["OUTN"]) == len(centres["OUTP"]) == 40


def test_halves_mirror(centres):
    axis = (centres["BOTP0"][0][0] + centres["BOTN0"][0][0]) / 2
    for slot in range(31):
        (x_p, y_p), (x_n, y_n) = centres[f"BOTP{slot}"][0], centres[f"BOTN{slot}"][0]
        assert (x_p + x_n) / 2 == pytest.approx(axis, abs=0.001)
        assert y_p == pytest.approx(y_n, abs=0.001)


def test_a_misplaced_unit_is_seen(centres):
    moved = dict(centres)
    slot = floorplan.read_order()[3]
    x, y = moved[f"BOTP{slot}"][0]
    moved[f"BOTP{slot}"] = [(x + 8.4, y)]
    assert drawn.centroid_drift(moved, "P", floorplan.read_order()) > 1.0


def test_order_switched_by_rows_is_seen(centres):
    order = sorted(range(31), key=lambda slot: centres[f"BOTP{slot}"][0][1])
    assert drawn.centroid_drift(centres, "P", order) > 1.0


# VSS ON METAL
def test_vss_is_one_net_on_metal():
    nets = drawn.vss_nets(GDS)
    assert len(nets) == 1, f"VSS splits on metal into {nets}"


def unit(cell, layout, x, dummy):
    """One unit like the kit's: met3 plate, capm with its via3 to the met4 pad, and the bottom-plate
    strip on via3 outside the capm. A dummy has a met4 jumper from pad to strip."""
    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*drawn.CONDUCTORS[layer])).insert(db.DBox(x + x1, y1, x + x2, y2))

    box("m3", 0, 0, 6.86, 5.4)
    box("capm", 0.2, 0.2, 5.2, 5.2)
    box("via3", 1.0, 1.0, 1.2, 1.2)
    box("m4", 0.4, 0.4, 5.0, 5.0)
    box("via3", 6.5, 1.0, 6.7, 1.2)
    box("m4", 6.36, 0.1, 6.84, 5.3)
    if dummy:
        box("m4", 4.9, 2.0, 6.46, 3.4)


def synthetic(tmp_path, units, joined):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("jordac_array")
    for index, dummy in enumerate(units):
        unit(cell, layout, 8.0 * index, dummy)
    if joined:
        cell.shapes(layout.layer(71, 20)).insert(db.DBox(6.4, 2.0, 8.0 * (len(units) - 1) + 1.0, 3.4))
    cell.shapes(layout.layer(71, 5)).insert(db.DText("VSS", db.DTrans(db.DVector(6.6, 4.0))))
    path = tmp_path / "synthetic.gds"
    layout.write(str(path))
    return path


def test_joined_dummies_are_one_vss_net(tmp_path):
    assert len(drawn.vss_nets(synthetic(tmp_path, [True, True, True], joined=True))) == 1


def test_dummy_left_on_the_substrate_is_a_second_net(tmp_path):
    nets = drawn.vss_nets(synthetic(tmp_path, [True, True], joined=False))
    assert len(nets) == 2
    floating = [point for name, point in nets if name != "VSS"]
    assert len(floating) == 1 and floating[0] == pytest.approx((10.7, 2.7), abs=0.01)


def test_active_unit_is_not_taken_for_a_dummy(tmp_path):
    # The via3 on capm reaches only the top plate, so an active unit's plates stay apart.
    assert len(drawn.vss_nets(synthetic(tmp_path, [True, False], joined=False))) == 1


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ValueError):
        drawn.vss_nets(tmp_path / "none.gds")


def test_gds_without_vss_label_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("jordac_array")
    unit(cell, layout, 0.0, True)
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    with pytest.raises(ValueError):
        drawn.vss_nets(path)
