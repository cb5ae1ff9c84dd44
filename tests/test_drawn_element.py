import pathlib

import klayout.db as db
import pytest

from jordac import drawn

GDS = pathlib.Path(__file__).parents[1] / "build" / "layout" / "jordac_element.gds"
CELL = "jordac_element"
PORTS = ["D", "PARK", "PARKB", "VREFP", "VREFN", "VCM", "BOTP", "BOTN", "VDD", "VSS"]
GATE_NETS = ["one_p", "one_n", "zero_p", "zero_n", "park_p", "park_n"]
WIDEST = 11.0  # two rows of 18 cells under the array

# The implants overhang the edges, where they merge with the neighbour's, so the pitch is taken
# from diffusion, tap, poly and the conductors.
PITCH_LAYERS = [(65, 20), (65, 44), (66, 20)] + list(drawn.CONDUCTORS.values())


@pytest.fixture(scope="module")
def built():
    assert GDS.exists(), "run make build/layout/jordac_element.gds first"
    return GDS


def labels(path, cell=CELL):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    names = set()
    for spec in drawn.TEXTS.values():
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                names.add(shape.text.string)
    return names


def pitch(path, cell=CELL):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    box = db.Box()
    for spec in PITCH_LAYERS:
        box += db.Region(top.begin_shapes_rec(layout.layer(*spec))).bbox()
    return box.width() * layout.dbu


def test_every_port_and_gate_net_is_labelled_in_the_top_cell(built):
    missing = set(PORTS + GATE_NETS) - labels(built)
    assert not missing, f"no label on metal for {sorted(missing)}"


def test_vss_is_one_net_on_metal(built):
    extractor, _ = drawn.metal_nets(built, CELL)
    circuit = extractor.netlist().circuit_by_name(CELL)
    assert [net.name for net in circuit.each_net()].count("VSS") == 1


def test_every_substrate_tap_reaches_vss_on_metal(built):
    extractor, layers = drawn.metal_nets(built, CELL, taps=True)
    circuit = extractor.netlist().circuit_by_name(CELL)
    tapped = [net.name or "" for net in circuit.each_net()
              if not extractor.shapes_of_net(net, layers["substrate_tap"], True).is_empty()]
    assert tapped, "no substrate tap found"
    assert set(tapped) == {"VSS"}, f"substrate taps on {sorted(set(tapped))}"


def test_the_cell_fits_eighteen_to_a_row(built):
    assert pitch(built) <= WIDEST + 1e-6


def test_a_missing_label_is_seen(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    cell.shapes(layout.layer(*drawn.CONDUCTORS["m1"])).insert(db.DBox(0, 0, 12.0, 0.5))
    cell.shapes(layout.layer(*drawn.TEXTS["m1"])).insert(db.DText("VSS", db.DTrans(db.DVector(1.0, 0.25))))
    path = tmp_path / "element.gds"
    layout.write(str(path))
    assert labels(path) == {"VSS"}
    assert pitch(path) == pytest.approx(12.0)
