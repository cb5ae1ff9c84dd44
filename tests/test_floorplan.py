import numpy as np

from jordac import floorplan

CENTRE = (floorplan.SIDE - 1) / 2


def centroid_offsets(order, sites):
    """Distance of the switched units' centroid from the array centre after each step."""
    position = {element: site for site, element in sites.items() if element < floorplan.THERMO}
    offsets = []
    for count in range(1, len(order) + 1):
        points = np.array([position[slot] for slot in order[:count]], float)
        offsets.append(np.hypot(*(points.mean(axis=0) - CENTRE)))
    return np.array(offsets)


def test_order_file_is_the_generators():
    sites = floorplan.allocate()
    assert floorplan.ORDER_FILE.read_text() == floorplan.render(sites, floorplan.thermo_order(sites))


def test_every_element_has_its_units():
    units = sorted(floorplan.read_sites().values())
    expected = sorted([*range(31)] + [31 + bit for bit in range(5) for _ in range(2 ** bit)] + [36, 37])
    assert units == expected


def test_switched_units_keep_the_centroid_after_every_pair():
    offsets = centroid_offsets(floorplan.read_order(), floorplan.read_sites())
    assert np.all(offsets[1::2] < 1e-9)


def test_order_applied_twice_loses_the_centroid():
    # The decoder alone applies the order; a layout that placed slots by the order again would break symmetry.
    order = floorplan.read_order()
    twice = [order[slot] for slot in order]
    assert np.any(centroid_offsets(twice, floorplan.read_sites())[1::2] > 0.1)


def test_lsb_bits_sit_about_the_centre():
    sites = floorplan.read_sites()
    for element in range(31, 36):
        points = np.array([site for site, value in sites.items() if value == element], float)
        if len(points) > 1:
            assert np.allclose(points.mean(axis=0), CENTRE)
