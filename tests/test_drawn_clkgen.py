import pathlib
import re

import klayout.db as db
import pytest

from jordac import drawn

GDS = pathlib.Path(__file__).parents[1] / "build" / "layout" / "jordac_clkgen.gds"
CELL = "jordac_clkgen"
PORTS = ["CLK", "PH1", "PH2", "VDD", "VSS"]
INNER = ["FB1", "FB2", "NAND1", "NAND2"]
PAIRS = [("FB1", "FB2"), ("PH1", "PH2"), ("NAND1", "NAND2")]
GRID = 0.005  # um
INSTANCE_NAME = 61  # GDS property that holds Magic's instance name
PHASE_DEVICE = re.compile(r"^(XM[NP][GOD])([12])(\w*)$")


def device_boxes(gds_path, cell=CELL):
    """{instance name: (cell name, box in um)} of every device placed in the top cell"""
    layout = db.Layout()
    layout.read(str(gds_path))
    boxes = {}
    for instance in layout.cell(cell).each_inst():
        name = instance.property(INSTANCE_NAME)
        if name:
            boxes[name] = (instance.cell.name, instance.dbbox())
    return boxes


def mirror_errors(boxes):
    """Devices of the phase 1 side whose phase 2 partner is another cell or not the mirror image of its
    box, about the axis halfway between the two output drivers. Returns [(name, error in um)]."""
    axis = (boxes["XMNO1"][1].center().x + boxes["XMNO2"][1].center().x) / 2
    errors = []
    for name, (cell, box) in boxes.items():
        found = PHASE_DEVICE.match(name)
        if not found or found.group(2) != "1":
            continue
        partner = f"{found.group(1)}2{found.group(3)}"
        if partner not in boxes or boxes[partner][0] != cell:
            errors.append((name, float("inf")))
            continue
        other = boxes[partner][1]
        error = max(abs(box.left + other.right - 2 * axis), abs(box.right + other.left - 2 * axis),
                    abs(box.bottom - other.bottom), abs(box.top - other.top))
        if error > GRID / 2:
            errors.append((name, error))
    return errors


def wire_areas(extractor, layers, net_name):
    """{layer: area in um2} of one labelled net, from li up to met2"""
    circuit = extractor.netlist().circuit_by_name(CELL)
    net = circuit.net_by_name(net_name)
    assert net is not None, f"no net {net_name}"
    dbu = extractor.internal_layout().dbu
    return {name: extractor.shapes_of_net(net, layers[name], True).merged().area() * dbu * dbu
            for name in ("li", "m1", "m2")}


@pytest.fixture(scope="module")
def built():
    assert GDS.exists(), "run make build/layout/jordac_clkgen.gds first"
    return GDS


def test_every_port_and_inner_net_is_labelled_on_metal(built):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.cell(CELL)
    names = set()
    for name, spec in drawn.TEXTS.items():
        if name == "li":
            continue
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                names.add(shape.text.string)
    assert set(PORTS + INNER) <= names


def test_vss_and_every_substrate_tap_are_one_net_on_metal(built):
    extractor, layers = drawn.metal_nets(built, CELL, taps=True)
    circuit = extractor.netlist().circuit_by_name(CELL)
    assert [net.name for net in circuit.each_net()].count("VSS") == 1
    tapped = {net.name or "" for net in circuit.each_net()
              if not extractor.shapes_of_net(net, layers["substrate_tap"], True).is_empty()}
    assert tapped == {"VSS"}


def test_phase_devices_mirror_about_the_axis(built):
    boxes = device_boxes(built)
    assert len(boxes) == 36
    assert len([name for name in boxes if PHASE_DEVICE.match(name)]) == 32
    assert mirror_errors(boxes) == []


@pytest.mark.parametrize("first, second", PAIRS)
def test_matching_nets_have_equal_wiring(built, first, second):
    extractor, layers = drawn.metal_nets(built, CELL)
    one = wire_areas(extractor, layers, first)
    other = wire_areas(extractor, layers, second)
    for layer in one:
        assert one[layer] == pytest.approx(other[layer], abs=0.01), layer


def test_a_shifted_device_breaks_the_mirror():
    boxes = {
        "XMNO1": ("n", db.DBox(-3, 0, -1, 2)), "XMNO2": ("n", db.DBox(1, 0, 3, 2)),
        "XMND1A": ("n", db.DBox(-6, 0, -4, 2)), "XMND2A": ("n", db.DBox(4.01, 0, 6.01, 2)),
        "XMPD1A": ("p", db.DBox(-6, 4, -4, 6)), "XMPD2A": ("n", db.DBox(4, 4, 6, 6)),
    }
    assert [name for name, _ in mirror_errors(boxes)] == ["XMND1A", "XMPD1A"]
