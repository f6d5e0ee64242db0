import math

import pya
import pytest

import pair_distance
from pair_distance import MeasureError, pair_distances

SIDE = 0.4      # each diffusion is a square this wide, um
SPREAD = {("n", 0): 0, ("n", 1): 10, ("n", 2): 20, ("n", 3): 30,
          ("p", 0): 40, ("p", 1): 50, ("p", 2): 60, ("p", 3): 70}


# TEST CELL

def box(x1, y1, x2, y2):
    return pya.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def write_cell(path, moved=None, heights=None, unlabelled=(), without_implant=()):
    """One n+ and one p+ square a node, each contacted and joined by Metal2 on a track of
    its own. moved and heights set a square's left edge and bottom in um."""
    positions = {**SPREAD, **(moved or {})}
    heights = heights or {}
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("dice_cell")
    layers = {name: layout.layer(*number) for name, number in (
        ("Activ", (1, 0)), ("GatPoly", (5, 0)), ("Cont", (6, 0)), ("pSD", (14, 0)), ("Metal1", (8, 0)),
        ("Metal1.text", (8, 25)), ("Via1", (19, 0)), ("Metal2", (10, 0)))}
    for node in range(4):
        track = 1 + 0.5 * node + max(heights.values(), default=0)
        ends = []
        for kind in ("n", "p"):
            x, y = positions[(kind, node)], heights.get((kind, node), 0)
            centre = x + SIDE / 2
            cell.shapes(layers["Activ"]).insert(box(x, y, x + SIDE, y + SIDE))
            cell.shapes(layers["Cont"]).insert(box(centre - 0.08, y + 0.12, centre + 0.08, y + 0.28))
            cell.shapes(layers["Metal1"]).insert(box(centre - 0.1, y + 0.1, centre + 0.1, track + 0.1))
            cell.shapes(layers["Via1"]).insert(box(centre - 0.095, track - 0.095, centre + 0.095, track + 0.095))
            if kind == "p" and node not in without_implant:
                cell.shapes(layers["pSD"]).insert(box(x - 0.2, y - 0.2, x + SIDE + 0.2, y + SIDE + 0.2))
            ends.append(centre)
        cell.shapes(layers["Metal2"]).insert(box(min(ends) - 0.1, track - 0.1, max(ends) + 0.1, track + 0.1))
        if node not in unlabelled:
            x = positions[("n", node)] + SIDE / 2
            cell.shapes(layers["Metal1.text"]).insert(pya.Text("x%d" % node, round(x * 1000), 200))
    layout.write(str(path))
    return path


@pytest.fixture
def cell_path(tmp_path):
    return tmp_path / "dice_cell.gds"


# KNOWN ANSWERS

def test_far_apart_squares_give_the_spacing_less_one_side(cell_path):
    figures = pair_distances(write_cell(cell_path))
    assert figures["pair_a_um"] == pytest.approx(20 - SIDE, abs=1e-3)
    assert figures["pair_b_um"] == pytest.approx(20 - SIDE, abs=1e-3)
    assert figures["pair_c_um"] == pytest.approx(30 - SIDE, abs=1e-3)   # p0 with n1 and p2 with n3
    assert figures["smallest_um"] == pytest.approx(20 - SIDE, abs=1e-3)


@pytest.mark.parametrize("partner, mover", [(("n", 0), ("n", 2)), (("n", 1), ("n", 3))])
def test_kind_a_takes_the_nearer_same_value_pair(cell_path, partner, mover):
    moved = {mover: SPREAD[partner] + SIDE + 1.5}
    figures = pair_distances(write_cell(cell_path, moved))
    assert figures["pair_a_um"] == pytest.approx(1.5, abs=1e-3)
    assert figures["smallest_um"] == pytest.approx(1.5, abs=1e-3)
    assert figures["pair_b_um"] > 5


@pytest.mark.parametrize("partner, mover", [(("p", 0), ("p", 2)), (("p", 1), ("p", 3))])
def test_kind_b_takes_the_nearer_same_value_pair(cell_path, partner, mover):
    moved = {mover: SPREAD[partner] + SIDE + 2.5}
    figures = pair_distances(write_cell(cell_path, moved))
    assert figures["pair_b_um"] == pytest.approx(2.5, abs=1e-3)
    assert figures["pair_a_um"] > 5


@pytest.mark.parametrize("node", range(4))
def test_kind_c_pairs_a_p_square_with_the_next_node_n_square(cell_path, node):
    following = (node + 1) % 4
    moved = {("p", node): SPREAD[("n", following)] + SIDE + 3.0}
    figures = pair_distances(write_cell(cell_path, moved))
    assert figures["pair_c_um"] == pytest.approx(3.0, abs=1e-3)
    assert figures["smallest_um"] == pytest.approx(3.0, abs=1e-3)


def test_kind_c_ignores_the_previous_node(cell_path):
    # p+ of x1 beside n+ of x0 is no flipping pair
    moved = {("p", 1): SPREAD[("n", 0)] + SIDE + 1.0}
    figures = pair_distances(write_cell(cell_path, moved))
    assert figures["pair_c_um"] > 5


def test_distance_is_edge_to_edge_across_both_axes(cell_path):
    moved = {("p", 2): SPREAD[("n", 3)] + SIDE + 3.0}
    figures = pair_distances(write_cell(cell_path, moved, heights={("p", 2): 4.0}))
    assert figures["pair_c_um"] == pytest.approx(math.hypot(3.0, 4.0 - SIDE), abs=1e-3)


def test_touching_regions_are_no_distance():
    first = pya.Region(box(0, 0, SIDE, SIDE))
    assert pair_distance.region_distance(first, pya.Region(box(SIDE, 0, 2 * SIDE, SIDE))) == 0
    assert pair_distance.region_distance(first, pya.Region(box(0.2, 0.2, 1, 1))) == 0


# INPUTS THAT MUST FAIL

def test_missing_layout_fails(tmp_path):
    with pytest.raises(MeasureError):
        pair_distances(tmp_path / "none.gds")
    assert pair_distance.main(["pair_distance.py", str(tmp_path / "none.gds")]) == 1


@pytest.mark.parametrize("node", range(4))
def test_missing_node_label_fails(cell_path, node):
    with pytest.raises(MeasureError, match="x%d" % node):
        pair_distances(write_cell(cell_path, unlabelled=(node,)))


def test_shorted_nodes_fail(cell_path):
    # abutting diffusions are one conductor, so x0 and x2 become one net
    moved = {("n", 2): SPREAD[("n", 0)] + SIDE}
    with pytest.raises(MeasureError, match="one net"):
        pair_distances(write_cell(cell_path, moved))


def test_node_without_p_diffusion_fails(cell_path):
    with pytest.raises(MeasureError, match="p\\+"):
        pair_distances(write_cell(cell_path, without_implant=(2,)))


def test_main_prints_every_figure(cell_path, capsys):
    assert pair_distance.main(["pair_distance.py", str(write_cell(cell_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"pair_c_um", "pair_a_um", "pair_b_um", "smallest_um"}
    assert float(printed["smallest_um"]) == pytest.approx(20 - SIDE, abs=1e-3)
