import math

import pytest

from layout.primitives import CUT, GRID, LAYER, Drawing


def boxes(drawing, layer):
    found = []
    for polygon in drawing.cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(found)


def test_one_cut_in_a_box_of_its_own_size_fills_it_exactly():
    drawing = Drawing("one")
    drawing.cuts("licon", 1.0, 18.065, 1.17, 18.235)
    assert boxes(drawing, "licon") == [(1.0, 18.065, 1.17, 18.235)]


def test_an_odd_grid_step_left_over_goes_above_and_to_the_right():
    drawing = Drawing("odd")
    drawing.cuts("licon", 0.0, 0.0, 0.175, 0.175)
    assert boxes(drawing, "licon") == [(0.0, 0.0, 0.17, 0.17)]
    drawing = Drawing("even")
    drawing.cuts("licon", 0.0, 0.0, 0.18, 0.18)
    assert boxes(drawing, "licon") == [(0.005, 0.005, 0.175, 0.175)]


def test_an_array_is_centred_at_its_pitch():
    drawing = Drawing("array")
    # three mcon across 0.17 + 2 x 0.36 = 0.89, in a box 0.99 wide: 0.05 each side
    drawing.cuts("mcon", 0.0, 0.0, 0.99, 0.17)
    assert boxes(drawing, "mcon") == [(0.05, 0.0, 0.22, 0.17), (0.41, 0.0, 0.58, 0.17),
                                      (0.77, 0.0, 0.94, 0.17)]


@pytest.mark.parametrize("kind", sorted(CUT))
def test_every_cut_lies_on_the_grid_inside_its_box(kind):
    size = CUT[kind][0]
    for start in range(0, 40, 3):
        for extra in range(0, 120, 7):
            x0 = 3.0 + start * GRID
            y0 = 5.0 + (start + 1) * GRID
            x1 = x0 + size + extra * GRID
            y1 = y0 + size + (extra + 2) * GRID
            drawing = Drawing("sweep")
            drawing.cuts(kind, x0, y0, x1, y1)
            drawn = boxes(drawing, kind)
            assert drawn
            for cx0, cy0, cx1, cy1 in drawn:
                assert x0 - 1e-9 <= cx0 and cx1 <= x1 + 1e-9, (kind, (x0, y0, x1, y1), (cx0, cx1))
                assert y0 - 1e-9 <= cy0 and cy1 <= y1 + 1e-9, (kind, (x0, y0, x1, y1), (cy0, cy1))
                for value in (cx0, cy0):
                    assert math.isclose(value / GRID, round(value / GRID), abs_tol=1e-6)


def gate_contacts(y):
    drawing = Drawing("row")
    nets = ["s", "g", "d", "g", "s"]
    drawing.finger_row(0.0, y, 0.5, [(2.0, nets)], False, False, {"g": "top"})
    poly = boxes(drawing, "poly")
    contacts = [cut for cut in boxes(drawing, "licon")
                if any(p[0] <= cut[0] and cut[2] <= p[2] and p[1] <= cut[1] and cut[3] <= p[3] for p in poly)]
    return contacts, boxes(drawing, "npc")


@pytest.mark.parametrize("y", [0.0, 0.005, 17.5, 17.505])
def test_a_gate_contact_sits_0_1_inside_the_npc_on_every_side(y):
    contacts, npc = gate_contacts(y)
    assert len(contacts) == 2 and len(npc) == 1
    n0, n1, n2, n3 = npc[0]
    for c0, c1, c2, c3 in contacts:
        assert min(c0 - n0, c1 - n1, n2 - c2, n3 - c3) >= 0.1 - 1e-9, (y, (c0, c1, c2, c3), npc[0])


def test_resistor_heads_keep_their_mcon_rows_where_the_extraction_reads_the_hand_estimate():
    # unit of the divider: 5.73 um wide, body from y = 0 to 9.3 um, heads 2 um of slots each
    drawing = Drawing("unit")
    drawing.resistor_unit(0.0, 0.0, 5.73, 9.3)
    rows = sorted({(cut[1], cut[3]) for cut in boxes(drawing, "mcon")})
    assert len(rows) == 12 and len(boxes(drawing, "mcon")) == 12 * 16
    lower, upper = rows[:6], rows[6:]
    # lower head: 0.02 um below the body's end and 0.01 um above the slots' outer end
    assert lower[0][0] == pytest.approx(-1.99) and lower[-1][1] == pytest.approx(-0.02)
    # upper head: centred, 0.015 um from either end of the slots
    assert upper[0][0] == pytest.approx(9.315) and upper[-1][1] == pytest.approx(11.285)
