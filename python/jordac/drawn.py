"""Plates and nets of the drawn array, traced through its metal."""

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


# VSS ON METAL
# GDS layers from li up to met5. A via3 cut on capm reaches the MIM's top plate, not the met3 under it.
CONDUCTORS = {"li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
              "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "capm": (89, 44), "m4": (71, 20),
              "via4": (71, 44), "m5": (72, 20)}
TEXTS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}


# Substrate taps reach li through licon. A tap outside the n-well is a substrate tap.
TAPS = {"tap": (65, 44), "licon": (66, 44), "nwell": (64, 20)}


def metal_nets(gds_path, cell="jordac_array", taps=False):
    """Flat connectivity of the drawn metal, with no substrate, well or diffusion path. With taps,
    the substrate taps join their li through licon as well. Returns the extractor and its layers by
    name."""
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise ValueError(f"can't read {gds_path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds_path} has no cell {cell}")
    top.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS.items()}
    layers["via3_capm"] = layers["via3"] & layers["capm"]
    layers["via3_m3"] = layers["via3"] - layers["capm"]
    extractor.register(layers["via3_capm"], "via3_capm")
    extractor.register(layers["via3_m3"], "via3_m3")
    stack = [("li", "mcon", "m1"), ("m1", "via1", "m2"), ("m2", "via2", "m3"), ("m3", "via3_m3", "m4"),
             ("capm", "via3_capm", "m4"), ("m4", "via4", "m5")]
    if taps:
        found = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in TAPS.items()}
        layers["substrate_tap"] = found["tap"] - found["nwell"]
        layers["licon"] = found["licon"]
        extractor.register(layers["substrate_tap"], "substrate_tap")
        stack.append(("substrate_tap", "licon", "li"))
    for lower, cut, upper in stack:
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    for name in ("li", "m1", "m2", "m3", "capm", "m4", "m5"):
        extractor.connect(layers[name])
    for name, spec in TEXTS.items():
        text = extractor.make_text_layer(layout.layer(*spec), f"{name}_label")
        extractor.connect(layers[name], text)
    extractor.extract_netlist()
    return extractor, layers


def vss_nets(gds_path, cell="jordac_array", taps=False):
    """Every metal net that must be VSS: the one labelled VSS, those of the dummy units, whose two
    plates are joined, and with taps every net on a substrate tap. Returns [(net name, (x, y) of one
    point on it in um)], one entry a net."""
    extractor, layers = metal_nets(gds_path, cell, taps)
    dbu = extractor.internal_layout().dbu
    found = {}
    circuit = extractor.netlist().circuit_by_name(cell)
    for net in circuit.each_net():
        if net.name == "VSS":
            shapes = (shape for name in CONDUCTORS for shape in extractor.shapes_of_net(net, layers[name], True).each())
            centre = next(shapes).bbox().center()
            found[net.cluster_id] = ("VSS", (centre.x * dbu, centre.y * dbu))
    if not found:
        raise ValueError(f"{gds_path} has no metal labelled VSS")

    if taps:
        for net in circuit.each_net():
            tapped = extractor.shapes_of_net(net, layers["substrate_tap"], True)
            if not tapped.is_empty():
                centre = next(tapped.each()).bbox().center()
                found.setdefault(net.cluster_id, (net.name or "", (centre.x * dbu, centre.y * dbu)))

    units = 0
    for plate in layers["capm"].merged().each():
        centre = plate.bbox().center()
        top_net = extractor.probe_net(layers["capm"], centre)
        bottom_net = extractor.probe_net(layers["m3"], centre)
        if top_net is None or bottom_net is None:
            raise ValueError(f"the MIM unit at {centre.x * dbu:.2f}, {centre.y * dbu:.2f} um has no plate under its capm")
        units += 1
        if top_net.cluster_id == bottom_net.cluster_id:
            found.setdefault(top_net.cluster_id, (top_net.name or "", (centre.x * dbu, centre.y * dbu)))
    if units == 0:
        raise ValueError(f"{gds_path} holds no MIM unit")
    return list(found.values())
