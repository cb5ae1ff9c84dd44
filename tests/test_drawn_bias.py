import pathlib

import klayout.db as db
import pytest

from jordac import drawn

GDS = pathlib.Path(__file__).parents[1] / "build" / "layout" / "jordac_bias.gds"
CELL = "jordac_bias"
PORTS = ["IBN", "IBP", "VDD", "VSS"]
INNER = ["VN", "VP", "VR"]
TAP = (65, 44)
NWELL = (64, 20)


def substrate_taps(gds_path, cell=CELL):
    """[(net name, (x, y) in um)] for every p-tap outside the n-well, traced through li and the
    metals only, so a tap that reaches VSS through the substrate alone keeps a net of its own."""
    extractor, layers = drawn.metal_nets(gds_path, cell)
    source = db.Layout()
    source.read(str(gds_path))
    source_top = source.cell(cell)
    taps = db.Region(source_top.begin_shapes_rec(source.layer(*TAP)))
    wells = db.Region(source_top.begin_shapes_rec(source.layer(*NWELL)))
    li = db.Region(source_top.begin_shapes_rec(source.layer(*drawn.CONDUCTORS["li"])))
    found = []
    for tap in (taps - wells).merged().each():
        covered = li & db.Region(tap)
        if covered.is_empty():
            found.append(("", (tap.bbox().center().x * source.dbu, tap.bbox().center().y * source.dbu)))
            continue
        piece = next(covered.each()).decompose_trapezoids()[0]
        point = piece.bbox().center()
        net = extractor.probe_net(layers["li"], db.DPoint(point.x * source.dbu, point.y * source.dbu))
        found.append((net.name if net is not None and net.name else "", (point.x * source.dbu, point.y * source.dbu)))
    return found


@pytest.fixture(scope="module")
def built():
    assert GDS.exists(), "run make build/layout/jordac_bias.gds first"
    return GDS


def test_every_port_and_inner_net_is_labelled_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.cell(CELL)
    names = set()
    for spec in drawn.TEXTS.values():
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                names.add(shape.text.string)
    assert set(PORTS + INNER) <= names


def test_vss_is_one_net_on_metal(built):
    extractor, _ = drawn.metal_nets(built, CELL)
    circuit = extractor.netlist().circuit_by_name(CELL)
    assert [net.name for net in circuit.each_net()].count("VSS") == 1


def test_every_substrate_tap_reaches_vss_on_metal(built):
    taps = substrate_taps(built)
    assert taps, "no substrate tap found"
    stray = [point for name, point in taps if name != "VSS"]
    assert not stray, f"substrate taps off VSS at {stray}"


def test_a_tap_left_on_the_substrate_is_seen(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)

    def box(spec, x1, y1, x2, y2):
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    for x in (0.0, 5.0):
        box(TAP, x, 0, x + 1, 1)
        box(drawn.CONDUCTORS["li"], x, 0, x + 1, 1)
    box(drawn.CONDUCTORS["mcon"], 0.4, 0.4, 0.57, 0.57)
    box(drawn.CONDUCTORS["m1"], 0.3, 0.3, 3.0, 0.7)
    cell.shapes(layout.layer(*drawn.TEXTS["m1"])).insert(db.DText("VSS", db.DTrans(db.DVector(2.0, 0.5))))
    path = tmp_path / "taps.gds"
    layout.write(str(path))
    names = sorted(name for name, _ in substrate_taps(path))
    assert names == ["", "VSS"]
