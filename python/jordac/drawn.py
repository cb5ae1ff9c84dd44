"""Unit plates of each bottom-plate port, traced through the drawn array's metal."""

import klayout.db as db

# sky130 GDS layers: drawing, and the label purpose of each metal
METALS = {"m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20)}
LABELS = {"m1": (68, 5), "m2": (69, 5)}
CHAIN = ["m1", "via1", "m2", "via2", "m3"]


def plate_centres(gds_path, cell="jordac_array"):
    """{port: [(x, y) in um of the centre of every met3 plate on that port's net]}, from met1 up to met3."""
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds_path} has no cell {cell}")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in METALS.items()}
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        extractor.connect(layers[lower], layers[upper])
    for name, spec in LABELS.items():
        text = extractor.make_text_layer(layout.layer(*spec), f"{name}_label")
        extractor.connect(layers[name], text)
    for name in layers.values():
        extractor.connect(name)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    centres = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        plates = extractor.shapes_of_net(net, layers["m3"], True)
        for polygon in plates.merged().each():
            box = polygon.bbox()
            if box.width() * layout.dbu > 6 and box.height() * layout.dbu > 5:
                centres.setdefault(net.name, []).append((box.center().x * layout.dbu, box.center().y * layout.dbu))
    return centres


def centroid_drift(centres, side, order):
    """Largest distance in um, over every even step of the thermometer order, between the centroid of
    the switched units and the centroid of all paired units of side P or N."""
    slots = [f"BOT{side}{slot}" for slot in order]
    for port in slots:
        if len(centres.get(port, [])) != 1:
            raise ValueError(f"{port} should reach one plate, not {len(centres.get(port, []))}")
    points = [centres[port][0] for port in slots]
    paired = points[:2 * (len(points) // 2)]
    centre = [sum(axis) / len(paired) for axis in zip(*paired)]
    drift = 0.0
    for step in range(2, len(paired) + 1, 2):
        switched = points[:step]
        mean = [sum(axis) / step for axis in zip(*switched)]
        drift = max(drift, ((mean[0] - centre[0]) ** 2 + (mean[1] - centre[1]) ** 2) ** 0.5)
    return drift
