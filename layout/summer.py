import os
import sys

from primitives import (
    BAR, BAR_SPACE, BAR_TO_TAP, CAP_MARGIN, CAP_TAB, CAP_TAB_SPACE, LINK, RES_TAP, Canvas, bar_array, kdb,
    mim_cap, via, via_stack,
)

# branches from the centre out: input, bar length, capm side; the sumn half is drawn, sump is its mirror
BRANCHES = [("tap", 24.40, 4.30), ("y2", 18.08, 4.98), ("y1", 24.10, 4.32)]
ATTENUATOR = 29.11                      # rap and ran, one bar each
TAP_LINK = 9.06                         # rb, one bar between the taps
SIDE = {"n": {"sum": "sumn", "y1": "y1n", "y2": "y2n", "dac": "dacp"},
        "p": {"sum": "sump", "y1": "y1p", "y2": "y2p", "dac": "dacn"}}

MARGIN = 0.125 + RES_TAP + BAR_TO_TAP   # array edge to its first bar
CENTRE = MARGIN + BAR_SPACE + 1.5 * BAR # half of rb's array
GAP = 1.0                               # between arrays, room for the vss bridges and the tapn riser
CAP_GAP = 1.2                           # plate to plate, which leaves capm.11's 1.34 from capm to the next plate
BUS_Y = -0.6                            # sum bus just below the arrays
ISLAND = 1.65                           # capm edge to the sum node's met3 landing
TAP_Y = 0.6                             # tap links below the heads, clear of the inner bottom links
BRIDGE_Y = 6.0
SINGLE = ".a."
STRING = ".aaaa."


def bridge(cv, left, right):
    """vss between two facing ring sides: a met1 strap at BRIDGE_Y on li stacks."""
    for side in (left, right):
        via_stack(cv, kdb.DBox(side.left, BRIDGE_Y - 0.5, side.right, BRIDGE_Y + 0.5), "li", "met1")
    return cv.box("met1", left.left, BRIDGE_Y - 0.5, right.right, BRIDGE_Y + 0.5)


def drop(cv, pad, y):
    """A pad's met1 run down below its head to a via1 at y."""
    x = pad.center().x
    cv.box("met1", x - LINK / 2, y - 0.16, x + LINK / 2, pad.top)
    via(cv, 1, x, y)
    return x


def half(cv):
    """The sumn half, right of the centre line."""
    found = {"rings": [], "plates": [], "tops": []}
    x = CENTRE + GAP
    rap = bar_array(cv, x, 0.0, BAR, {"a": ATTENUATOR}, SINGLE)
    found["tap"] = drop(cv, rap["a"]["a"], TAP_Y)
    found["dac"] = rap["a"]["b"]
    found["rings"].append(rap["ring"])
    x = rap["bbox"].right + GAP

    capm_top = BUS_Y - ISLAND
    tab_y = capm_top - 0.2
    plate_right = None
    sums = []
    for net, length, side in BRANCHES:
        # the cap's tab sits under the outer bar's pad, and each plate keeps clear of the last
        tab_offset = CAP_MARGIN + side + CAP_TAB_SPACE + CAP_TAB / 2
        outer_bar = MARGIN + BAR / 2 + 4 * (BAR + BAR_SPACE)
        if plate_right is not None:
            x = max(x, plate_right + CAP_GAP + tab_offset - outer_bar)
        column = bar_array(cv, x, 0.0, BAR, {"a": length}, STRING)
        sum_pad, in_pad = column["a"]["a"], column["a"]["b"]
        in_x = in_pad.center().x
        cap = mim_cap(cv, in_x - tab_offset, capm_top - side - CAP_MARGIN, side, side)
        plate_right = cap["bbox"].right
        found["rings"].append(column["ring"])
        found["plates"].append(cap["bbox"])
        found["tops"].append(cap["top"])

        # sum end down to the bus, the top plate up to it
        sum_x = drop(cv, sum_pad, BUS_Y)
        cv.box("met4", sum_x - 0.3, cap["top"].top - 0.4, sum_x + 0.3, BUS_Y + 0.25)
        via(cv, 2, sum_x, BUS_Y)
        via(cv, 3, sum_x, BUS_Y)
        cv.box("met3", sum_x - 0.25, BUS_Y - 0.25, sum_x + 0.25, BUS_Y + 0.25)   # the bare stack is under met3.6's area
        sums.append(sum_x)

        # input end down to the bottom plate's tab
        drop(cv, in_pad, tab_y)
        via(cv, 2, in_x, tab_y)
        if net == "tap":
            via(cv, 1, in_x, TAP_Y)
            cv.box("met2", found["tap"] - 0.16, TAP_Y - 0.15, in_x + 0.16, TAP_Y + 0.15)
        else:
            # riser over the outer ring side to the top edge
            pad_y = in_pad.center().y
            riser_x = column["ring"][3].center().x
            via(cv, 1, in_x, pad_y)
            cv.box("met2", in_x - 0.16, pad_y - 0.15, riser_x + 0.15, pad_y + 0.15)
            found[net] = (riser_x, pad_y)
        x = column["bbox"].right + GAP

    cv.box("met2", sums[0] - 0.2, BUS_Y - 0.15, sums[-1] + 0.2, BUS_Y + 0.15)

    # vss: every ring joined to the next by a met1 bridge
    for one, other in zip(found["rings"], found["rings"][1:]):
        bridge(cv, one[3], other[2])
    return found


def build(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cv = Canvas("summer")
    top = cv.cell

    # both halves from one drawing, so sump and sumn carry the same wiring
    cv.cell = cv.layout.create_cell("summer_half")
    found = half(cv)
    half_index = cv.cell.cell_index()
    cv.cell = top
    top.insert(kdb.DCellInstArray(half_index, kdb.DTrans.R0))
    top.insert(kdb.DCellInstArray(half_index, kdb.DTrans.M90))
    top.flatten(-1, True)

    # rb on the centre line: bottom end to tapp on the right, top end over to tapn on the left
    rb = bar_array(cv, -CENTRE, 0.0, BAR, {"a": TAP_LINK}, SINGLE)
    low_x = drop(cv, rb["a"]["a"], TAP_Y)
    cv.box("met2", low_x - 0.16, TAP_Y - 0.15, found["tap"], TAP_Y + 0.15)
    high = rb["a"]["b"]
    high_x, high_y = high.center().x, high.center().y
    riser_x = -CENTRE - GAP / 2
    via(cv, 1, high_x, high_y)
    cv.box("met2", riser_x - 0.15, high_y - 0.15, high_x + 0.16, high_y + 0.15)
    cv.box("met2", riser_x - 0.15, TAP_Y - 0.15, riser_x + 0.15, high_y + 0.15)
    cv.box("met2", -found["tap"], TAP_Y - 0.15, riser_x + 0.15, TAP_Y + 0.15)
    vss = bridge(cv, rb["ring"][3], found["rings"][0][2])
    bridge(cv, found["rings"][0][2].transformed(kdb.DTrans.M90), rb["ring"][2])

    # ports: inputs and dac levels at the top edge, sum nodes at the bottom edge facing the comparator
    edge = found["dac"].top + MARGIN
    bottom = min(plate.bottom for plate in found["plates"])
    plate = found["tops"][0]
    for sign, names in ((1, SIDE["n"]), (-1, SIDE["p"])):
        for net in ("y1", "y2"):
            x, y = found[net]
            x *= sign
            cv.box("met2", x - 0.15, y - 0.15, x + 0.15, edge)
            cv.label("met2", names[net], x, edge - 0.3, x - 0.15, edge - 0.6, x + 0.15, edge)
        pad = found["dac"]
        x = sign * pad.center().x
        cv.box("met1", x - LINK / 2, pad.bottom, x + LINK / 2, edge)
        cv.label("met1", names["dac"], x, edge - 0.3, x - LINK / 2, edge - 0.6, x + LINK / 2, edge)

        # the inner cap's top plate carries its sum node down to the edge in met4
        x = sign * plate.center().x
        cv.box("met4", x - 0.3, bottom, x + 0.3, plate.bottom + 0.3)
        cv.label("met4", names["sum"], x, bottom + 0.3, x - 0.3, bottom, x + 0.3, bottom + 0.6)
    centre = vss.center()
    cv.label("met1", "vss", centre.x, centre.y, centre.x - 0.2, vss.bottom, centre.x + 0.2, vss.top)

    cv.write(path)
    return cv


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/summer.gds")
