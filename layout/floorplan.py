import argparse
import os
import sys

from primitives import LABELS, kdb

WIRE_FF_PER_UM = 0.1    # a met2 or met3 track over the field with its neighbours
MARGIN = 5.0            # supply ring around the blocks

# the loop runs left to right along the top row and returns right to left along the bottom one,
# so no net but the direct path's crosses the core; each integrator's banks stack above its ota
PLACEMENT = {
    "xres1": ("resistor1", 0.0, 42.0),
    "xota1": ("ota1", 22.0, 42.0),
    "xc1p": ("bank1", 22.0, 81.0),
    "xc1n": ("bank1", 22.0, 103.0),
    "xres2": ("resistor2", 98.5, 42.0),
    "xota2": ("ota2", 120.5, 42.0),
    "xc2p": ("bank2", 120.5, 81.0),
    "xc2n": ("bank2", 120.5, 101.0),
    "xdac": ("dac", 4.0, 24.0),
    "xret": ("retimer", 22.0, 4.0),
    "xcmp": ("comparator", 70.0, 4.0),
    "xsum": ("summer", 100.0, 2.0),
}

# each net as branches between pins; a tuple between two pins is a corner the route passes
ROUTES = {
    "vgp": [["xres1.outp", "xota1.inp"], ["xota1.inp", (20.0, 85.0), "xc1p.top"]],
    "vgn": [["xres1.outn", "xota1.inn"], ["xota1.inn", (19.0, 107.0), "xc1n.top"]],
    "y1p": [["xota1.outp", "xc1n.bot"], ["xota1.outp", (96.0, 68.5), "xres2.inp"],
            ["xres2.inp", "xsum.y1p"]],
    "y1n": [["xota1.outn", "xc1p.bot"], ["xota1.outn", (96.5, 66.5), "xres2.inn"],
            ["xres2.inn", "xsum.y1n"]],
    "vg2p": [["xres2.outp", "xota2.inp"], ["xota2.inp", (118.0, 85.0), "xc2p.top"]],
    "vg2n": [["xres2.outn", "xota2.inn"], ["xota2.inn", (117.5, 105.0), "xc2n.top"]],
    "y2p": [["xota2.outp", "xc2n.bot"], ["xota2.outp", (195.0, 61.0), (195.0, 30.0), "xsum.y2p"]],
    "y2n": [["xota2.outn", "xc2p.bot"], ["xota2.outn", (195.5, 59.0), (195.5, 29.0), "xsum.y2n"]],
    "dacp": [["xdac.outp", "xres1.dacn"], ["xdac.outp", (18.0, 2.0), "xsum.dacp"]],
    "dacn": [["xdac.outn", "xres1.dacp"], ["xdac.outn", (18.5, 1.5), "xsum.dacn"]],
    "sump": [["xsum.sump", "xcmp.inp"]],
    "sumn": [["xsum.sumn", "xcmp.inn"]],
    "q": [["xcmp.q", "xret.q"]],
    "qb": [["xcmp.qb", "xret.qb"]],
    "clkq": [["xret.clk", "xcmp.clk"]],
    "d": [["xret.d", "xdac.d"]],
    "db": [["xret.db", "xdac.db"]],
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
    label_layers = {key for key in LABELS.values()}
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


def place(cells):
    """Block outlines and pin positions in core coordinates; overlapping blocks fail."""
    outlines, pins = {}, {}
    for name, (cell, x, y) in PLACEMENT.items():
        if cell not in cells:
            raise FloorplanError(f"{name}: no layout of {cell}")
        (width, height), cell_pins = cells[cell]
        outlines[name] = (x, y, x + width, y + height)
        for pin, (px, py) in cell_pins.items():
            pins[f"{name}.{pin}"] = (x + px, y + py)
    names = list(outlines)
    for n, one in enumerate(names):
        for other in names[n + 1:]:
            a, b = outlines[one], outlines[other]
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                raise FloorplanError(f"{one} and {other} overlap")
    return outlines, pins


def branch_length(points, pins):
    """Manhattan length through the pins and corners of one branch."""
    where = []
    for point in points:
        if isinstance(point, tuple):
            where.append(point)
        elif point in pins:
            where.append(pins[point])
        else:
            raise FloorplanError(f"no pin {point}")
    if len(where) < 2:
        raise FloorplanError("a branch needs two ends")
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(where, where[1:]))


def loads(pins, routes=ROUTES, per_um=WIRE_FF_PER_UM):
    """Route length (um) and wire capacitance (fF) of each net."""
    found = {}
    for net, branches in routes.items():
        length = sum(branch_length(branch, pins) for branch in branches)
        found[net] = (length, length * per_um)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="wire loads between the blocks from the core floorplan")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn cells")
    args = parser.parse_args(argv)
    try:
        cells = {cell: read_cell(os.path.join(args.gds, f"{cell}.gds"))
                 for cell in sorted({cell for cell, _, _ in PLACEMENT.values()})}
        outlines, pins = place(cells)
        found = loads(pins)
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
