#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
CELL_GDS = ROOT / "build" / "gds" / "dice_cell.gds"
NODES = ("x0", "x1", "x2", "x3")

# GDS LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
# conductors from the contact up, each joined to the next by the via between them
STACK = (
    ("Metal1", (8, 0), (8, 25)),
    ("Via1", (19, 0), None),
    ("Metal2", (10, 0), (10, 25)),
    ("Via2", (29, 0), None),
    ("Metal3", (30, 0), (30, 25)),
    ("Via3", (49, 0), None),
    ("Metal4", (50, 0), (50, 25)),
)


class MeasureError(Exception):
    pass


# NETS

def node_diffusions(path):
    """The n+ and p+ diffusion of each labelled node, as regions in database units."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no layout at {path}")
    layout = pya.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    extractor = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))

    def polygons(number, name):
        return extractor.make_polygon_layer(layout.layer(*number), name)

    implant = pya.Region(pya.RecursiveShapeIterator(layout, top, layout.layer(*PSD)))
    poly = polygons(GATPOLY, "GatPoly")
    diffusion = polygons(ACTIV, "Activ") - poly
    extractor.register(diffusion, "diffusion")
    contact = polygons(CONT, "Cont")
    for layer in (diffusion, poly, contact):
        extractor.connect(layer)
    extractor.connect(diffusion, contact)
    extractor.connect(poly, contact)

    below = contact
    for name, drawing, text in STACK:
        conductor = polygons(drawing, name)
        extractor.connect(conductor)
        extractor.connect(below, conductor)
        if text is not None:
            labels = extractor.make_text_layer(layout.layer(*text), name + ".text")
            extractor.connect(conductor, labels)
        below = conductor
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise MeasureError(f"no circuit for {top.name} in the extraction")
    nets = {}
    for net in circuit.each_net():
        names = [name for name in net.name.split(",") if name in NODES]
        if len(names) > 1:
            raise MeasureError(" and ".join(names) + " are one net")
        for name in names:
            nets[name] = net
    found = {}
    for node in NODES:
        net = nets.get(node)
        if net is None:
            raise MeasureError(f"no label {node} on a conductor of {top.name}")
        pieces = extractor.shapes_of_net(net, diffusion, True)
        found[node] = {"n": pieces - implant, "p": pieces & implant}
        for kind in ("n", "p"):
            if found[node][kind].is_empty():
                raise MeasureError(f"{node} has no {kind}+ diffusion")
    return found, layout.dbu


# DISTANCES

def segment_distance(a, b):
    """Shortest distance between two edges that do not cross."""
    def point_to_edge(point, edge):
        dx, dy = edge.dx(), edge.dy()
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
        t = min(1.0, max(0.0, t))
        return math.hypot(point.x - (edge.p1.x + t * dx), point.y - (edge.p1.y + t * dy))

    return min(point_to_edge(a.p1, b), point_to_edge(a.p2, b), point_to_edge(b.p1, a), point_to_edge(b.p2, a))


def region_distance(first, second):
    """Edge-to-edge distance between two regions; 0 where they touch or overlap."""
    if not (first & second).is_empty() or first.interacting(second).count() > 0:
        return 0.0
    best = math.inf
    for one in first.each_merged():
        for other in second.each_merged():
            for a in one.each_edge():
                for b in other.each_edge():
                    best = min(best, segment_distance(a, b))
    return best


def pair_distances(path):
    found, dbu = node_diffusions(path)

    def apart(node_a, kind_a, node_b, kind_b):
        return region_distance(found[node_a][kind_a], found[node_b][kind_b]) * dbu

    ring = range(len(NODES))
    figures = {
        # p+ of a 0-node with n+ of the next node in the ring
        "pair_c_um": min(apart(NODES[i], "p", NODES[(i + 1) % 4], "n") for i in ring),
        # n+ of both 1-nodes of a same-value pair
        "pair_a_um": min(apart("x0", "n", "x2", "n"), apart("x1", "n", "x3", "n")),
        # p+ of both 0-nodes of a same-value pair
        "pair_b_um": min(apart("x0", "p", "x2", "p"), apart("x1", "p", "x3", "p")),
    }
    figures["smallest_um"] = min(figures.values())
    return figures


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else CELL_GDS
    try:
        figures = pair_distances(path)
    except MeasureError as error:
        print(f"pair_distance: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
