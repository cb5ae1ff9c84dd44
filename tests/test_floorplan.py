import numpy as np

from jordac import floorplan

CENTRE = np.array(floorplan.CENTRE)


def centroid_offsets(order, sites):
    """Distance of the switched units' centroid from the block centre after each step."""
    position = {element: site for site, element in sites.items() if element < floorplan.THERMO}
    offsets = []
    for count in range(1, len(order) + 1):
        points = np.array([position[slot] for slot in order[:count]], float)
        offsets.append(np.hypot(*(points.mean(axis=0) - CENTRE)))
    return np.array(offsets)


def neighbours(site):
    column, row = site
    return [(column + dx, row + dy) for dx in (-1, 0, 1) for dy in (-1, 0, 1) if (dx, dy) != (0, 0)]


def test_order_file_is_the_generators():
    sites = floorplan.allocate()
    assert floorplan.ORDER_FILE.read_text() == floorplan.render(sites, floorplan.thermo_order(sites))


def test_every_element_has_its_units():
    assert sorted(floorplan.read_sites().values()) == floorplan.expected_units()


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
    for element in range(32, 36):
        points = np.array([site for site, value in sites.items() if value == element], float)
        assert np.allclose(points.mean(axis=0), CENTRE)


def test_lsb_block_is_guarded_from_the_thermometer_units():
    sites = floorplan.read_sites()
    for site, element in sites.items():
        if floorplan.THERMO <= element < floorplan.BRIDGE:
            assert all(sites.get(other, floorplan.DUMMY) >= floorplan.THERMO for other in neighbours(site))


def test_bridge_is_ringed_by_dummies():
    sites = floorplan.read_sites()
    bridges = [site for site, element in sites.items() if element == floorplan.BRIDGE]
    assert len(bridges) == 1
    assert all(sites[other] == floorplan.DUMMY for other in neighbours(bridges[0]))


def test_ring_of_dummies_around_the_half():
    sites = floorplan.read_sites()
    ring = [(column, row) for (column, row) in sites
            if column in (0, floorplan.COLUMNS - 1) or row in (0, floorplan.ROWS - 1)]
    assert len(ring) == 2 * (floorplan.COLUMNS + floorplan.ROWS) - 4
    assert all(sites[site] == floorplan.DUMMY for site in ring)
