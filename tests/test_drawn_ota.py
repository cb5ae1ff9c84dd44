import pathlib

import klayout.db as db
import pytest

from jordac import drawn

GDS = pathlib.Path(__file__).parents[1] / "build" / "layout" / "jordac_ota.gds"
PORTS = ["INP", "INN", "OUTP", "OUTN", "VCM", "IBN", "IBP", "VDD", "VSS"]
INNER = ["TAILP", "TAILN", "KICK", "STAGEP", "STAGEN", "LOADBIAS", "CMGATE", "CMREF", "SENSE", "VCASN"]


def top_labels(path, cell):
    """{label text: set of (layer, datatype)} of the texts in the top cell itself"""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, set()).add((info.layer, info.datatype))
    return labels


@pytest.fixture(scope="module")
def gds():
    assert GDS.exists(), "run make build/layout/jordac_ota.gds first"
    return GDS


def test_vss_is_one_net_on_metal(gds):
    nets = drawn.vss_nets(gds, "jordac_ota", taps=True)
    assert len(nets) == 1, f"VSS splits on metal into {nets}"


@pytest.mark.parametrize("name", PORTS + INNER)
def test_net_is_labelled_on_metal(gds, name):
    metals = set(drawn.TEXTS.values()) - {drawn.TEXTS["li"]}
    assert top_labels(gds, "jordac_ota").get(name, set()) & metals


# SYNTHETIC TAPS
def tapped(tmp_path, joined):
    """Two substrate taps with li and a met1 strap each, the first labelled VSS"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("jordac_ota")

    def box(spec, x1, y1, x2, y2):
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    for x in (0.0, 5.0):
        box(drawn.TAPS["tap"], x, 0, x + 1, 1)
        box(drawn.TAPS["licon"], x + 0.4, 0.4, x + 0.57, 0.57)
        box(drawn.CONDUCTORS["li"], x, 0, x + 1, 1)
        box(drawn.CONDUCTORS["mcon"], x + 0.4, 0.4, x + 0.57, 0.57)
        box(drawn.CONDUCTORS["m1"], x, 0, x + 1, 1)
    if joined:
        box(drawn.CONDUCTORS["m1"], 0, 0.2, 6, 0.8)
    cell.shapes(layout.layer(*drawn.TEXTS["m1"])).insert(db.DText("VSS", db.DTrans(db.DVector(0.5, 0.5))))
    box((89, 44), 10, 0, 12, 2)
    box(drawn.CONDUCTORS["m3"], 9.8, -0.2, 12.2, 2.2)
    path = tmp_path / "taps.gds"
    layout.write(str(path))
    return path


def test_joined_taps_are_one_net(tmp_path):
    assert len(drawn.vss_nets(tapped(tmp_path, joined=True), "jordac_ota", taps=True)) == 1


def test_tap_left_on_the_substrate_is_a_second_net(tmp_path):
    nets = drawn.vss_nets(tapped(tmp_path, joined=False), "jordac_ota", taps=True)
    assert len(nets) == 2
    assert [point for name, point in nets if name != "VSS"] == [pytest.approx((5.5, 0.5), abs=0.01)]


def test_tap_in_a_well_is_no_substrate_tap(tmp_path):
    path = tapped(tmp_path, joined=False)
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*drawn.TAPS["nwell"])).insert(db.DBox(4.5, -0.5, 6.5, 1.5))
    layout.write(str(path))
    assert len(drawn.vss_nets(path, "jordac_ota", taps=True)) == 1
