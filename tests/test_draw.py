import pytest

from holdcell.draw import DrawMiss, check_metal
from holdcell.route import Rules, Shape, box_distance

RULES = Rules(wire=160, pin_wire=210, metal1_space=180, metal1_area=90000, cont=160, cont_endcap=50,
              poly_enclosure=70, poly_space=180, via_landing=(290, 210), edge_keepout=90)


def wire(net, x1, y1, x2, y2):
    return Shape("metal1", (x1, y1, x2, y2), net)


def test_space_just_past_the_limit():
    with pytest.raises(DrawMiss, match="Metal1 space 179"):
        check_metal("c", [wire("A", 0, 0, 1000, 160), wire("B", 0, 339, 1000, 499)], RULES)
    check_metal("c", [wire("A", 0, 0, 1000, 160), wire("B", 0, 340, 1000, 500)], RULES)


def test_space_is_euclidean_at_corners():
    # 127 nm in x and y is 179.6 nm across the corner
    with pytest.raises(DrawMiss, match="Metal1 space"):
        check_metal("c", [wire("A", 0, 0, 600, 160), wire("B", 727, 287, 1327, 447)], RULES)
    check_metal("c", [wire("A", 0, 0, 600, 160), wire("B", 728, 288, 1328, 448)], RULES)


def test_touching_nets_short():
    with pytest.raises(DrawMiss, match="short A/B"):
        check_metal("c", [wire("A", 0, 0, 1000, 160), wire("B", 1000, 0, 2000, 160)], RULES)


def test_open_net():
    with pytest.raises(DrawMiss, match="open: net A is in 2 pieces"):
        check_metal("c", [wire("A", 0, 0, 1000, 160), wire("A", 0, 600, 1000, 760)], RULES)


def test_area_just_past_the_limit():
    with pytest.raises(DrawMiss, match="area of A"):
        check_metal("c", [wire("A", 0, 0, 562, 160)], RULES)
    check_metal("c", [wire("A", 0, 0, 563, 160)], RULES)


def test_metal_without_net():
    with pytest.raises(DrawMiss, match="has no net"):
        check_metal("c", [wire(None, 0, 0, 1000, 160)], RULES)


def test_no_metal():
    with pytest.raises(DrawMiss, match="no Metal1"):
        check_metal("c", [], RULES)


def test_box_distance_both_orders():
    a, b = (0, 0, 100, 100), (400, 500, 500, 600)
    assert box_distance(a, b) == box_distance(b, a) == 500
    assert box_distance(a, (50, 50, 60, 60)) == -1
