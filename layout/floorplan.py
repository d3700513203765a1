import argparse
import os
import sys

from primitives import LABELS, kdb

WIRE_FF_PER_UM = 0.1    # a met2 or met3 track over the field with its neighbours
MARGIN = 5.0            # supply ring around the blocks

# the loop runs left to right along the top row and returns right to left along the bottom one;
# each integrator's banks stack above its ota. The bottom row is mirrored where a cell's inputs
# face the wrong way: the comparator takes the summer's outputs on its right edge, and the retimer
# takes q and qb on its right and drives the dac from its left. The top row sits 3 um above the
# summer, the tallest cell of the bottom row, for the y1 and y2 routes into the summer's top edge.
TOP_ROW = 46.0
PLACEMENT = {
    "xres1": ("resistor1", 0.0, TOP_ROW),
    "xota1": ("ota1", 22.0, TOP_ROW),
    "xc1p": ("bank1", 22.0, 85.0),
    "xc1n": ("bank1", 22.0, 107.0),
    "xres2": ("resistor2", 110.0, TOP_ROW),
    "xota2": ("ota2", 132.0, TOP_ROW),
    "xc2p": ("bank2", 132.0, 85.0),
    "xc2n": ("bank2", 132.0, 105.0),
    "xdac": ("dac", 2.0, 22.0),
    "xret": ("retimer", 18.0, 0.0, "mirror"),
    "xcmp": ("comparator", 56.0, 0.0, "mirror"),
    "xsum": ("summer", 68.0, 0.0),
}

# the pins of each net; its route is the shortest tree of horizontal and vertical runs that joins them
# (a spanning tree over the pins, so its shared runs are counted once per branch)
ROUTES = {
    "vgp": ["xres1.outp", "xota1.inp", "xc1p.top"],
    "vgn": ["xres1.outn", "xota1.inn", "xc1n.top"],
    "y1p": ["xota1.outp", "xc1n.bot", "xres2.inp", "xsum.y1p"],
    "y1n": ["xota1.outn", "xc1p.bot", "xres2.inn", "xsum.y1n"],
    "vg2p": ["xres2.outp", "xota2.inp", "xc2p.top"],
    "vg2n": ["xres2.outn", "xota2.inn", "xc2n.top"],
    "y2p": ["xota2.outp", "xc2n.bot", "xsum.y2p"],
    "y2n": ["xota2.outn", "xc2p.bot", "xsum.y2n"],
    "dacp": ["xdac.outp", "xres1.dacn", "xsum.dacp"],
    "dacn": ["xdac.outn", "xres1.dacp", "xsum.dacn"],
    "sump": ["xsum.sump", "xcmp.inp"],
    "sumn": ["xsum.sumn", "xcmp.inn"],
    "q": ["xcmp.q", "xret.q"],
    "qb": ["xcmp.qb", "xret.qb"],
    "clkq": ["xret.clk", "xcmp.clk"],
    "dpp": ["xret.dpp", "xdac.dpp"],
    "dpn": ["xret.dpn", "xdac.dpn"],
    "dnn": ["xret.dnn", "xdac.dnn"],
    "dnp": ["xret.dnp", "xdac.dnp"],
}


class FloorplanError(Exception):
    pass


def read_cell(path):
    """Outline (width, height) and the first label of each net, relative to the outline's corner."""
    if not os.path.isfile(path):
        raise FloorplanError(f"{path}: no such layout")
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = top.dbbox()
    label_layers = set(LABELS.values())
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in label_layers:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                pins.setdefault(text.string, (text.x - box.left, text.y - box.bottom))
    return (box.width(), box.height()), pins


def read_cells(gds_folder):
    """Outline and pins of every cell that the floorplan places, from its GDS in gds_folder."""
    return {cell: read_cell(os.path.join(gds_folder, f"{cell}.gds"))
            for cell in sorted({where[0] for where in PLACEMENT.values()})}


def place(cells):
    """Block outlines and pin positions in core coordinates; overlapping blocks fail."""
    outlines, pins = {}, {}
    for name, (cell, x, y, *how) in PLACEMENT.items():
        if cell not in cells:
            raise FloorplanError(f"{name}: no layout of {cell}")
        if how not in ([], ["mirror"]):
            raise FloorplanError(f"{name}: unknown placement {how}")
        (width, height), cell_pins = cells[cell]
        outlines[name] = (x, y, x + width, y + height)
        for pin, (px, py) in cell_pins.items():
            pins[f"{name}.{pin}"] = (x + (width - px if how else px), y + py)
    names = list(outlines)
    for n, one in enumerate(names):
        for other in names[n + 1:]:
            a, b = outlines[one], outlines[other]
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                raise FloorplanError(f"{one} and {other} overlap")
    return outlines, pins


def tree_length(points, pins):
    """Length of the rectilinear spanning tree over a net's pins (Prim's algorithm)."""
    where = []
    for point in points:
        if point not in pins:
            raise FloorplanError(f"no pin {point}")
        where.append(pins[point])
    if len(where) < 2:
        raise FloorplanError("a net needs two pins")
    joined, left, length = [where[0]], where[1:], 0.0
    while left:
        step, nearest = min((abs(x1 - x0) + abs(y1 - y0), n)
                            for n, (x1, y1) in enumerate(left) for x0, y0 in joined)
        length += step
        joined.append(left.pop(nearest))
    return length


def loads(pins, routes=ROUTES, per_um=WIRE_FF_PER_UM):
    """Route length (um) and wire capacitance (fF) of each net."""
    found = {}
    for net, points in routes.items():
        length = tree_length(points, pins)
        found[net] = (length, length * per_um)
    return found


def picture(gds_folder, out):
    """The blocks placed as in the floorplan, in one GDS for the floorplan's picture (no routes)."""
    core = kdb.Layout()
    top = core.create_cell("floorplan")
    for name, (cell, x, y, *how) in PLACEMENT.items():
        layout = kdb.Layout()
        layout.read(os.path.join(gds_folder, f"{cell}.gds"))
        source = layout.top_cell()
        box = source.dbbox()
        block = core.create_cell(name)
        block.copy_tree(source)
        if how:
            where = kdb.DCplxTrans(1.0, 180.0, True, x + box.right, y - box.bottom)    # mirrored about the y axis
        else:
            where = kdb.DCplxTrans(1.0, 0.0, False, x - box.left, y - box.bottom)
        top.insert(kdb.DCellInstArray(block.cell_index(), where))
    core.write(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wire loads between the blocks from the core floorplan")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn cells")
    parser.add_argument("--picture", help="also write the placed blocks to this GDS, for the floorplan's picture")
    args = parser.parse_args(argv)
    try:
        outlines, pins = place(read_cells(args.gds))
        found = loads(pins)
        if args.picture:
            picture(args.gds, args.picture)
    except FloorplanError as error:
        sys.exit(f"floorplan: {error}")

    print("| net | route (um) | wire (fF) |")
    print("|---|---|---|")
    for net, (length, farads) in found.items():
        print(f"| {net} | {length:.0f} | {farads:.1f} |")
    blocks = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in outlines.values())
    left = min(box[0] for box in outlines.values()) - MARGIN
    bottom = min(box[1] for box in outlines.values()) - MARGIN
    right = max(box[2] for box in outlines.values()) + MARGIN
    top = max(box[3] for box in outlines.values()) + MARGIN
    print()
    print(f"blocks_area_um2 = {blocks:.0f}")
    print(f"core_width_um = {right - left:.1f}")
    print(f"core_height_um = {top - bottom:.1f}")
    print(f"core_area_um2 = {(right - left) * (top - bottom):.0f}")


if __name__ == "__main__":
    main()
