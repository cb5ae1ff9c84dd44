import pathlib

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
