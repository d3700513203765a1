import os
import sys

from primitives import (
    CONTACT, RING, Canvas, diff_contacts, kdb, mim_array, mos_row, poly_contact, row_length, snap, strap,
    tap_strip, via,
)

# capm sides in um, set on the extracted bank, whose plate coupling adds about 4% to a unit and 20 fF to the fixed part
# the fixed pieces also give back the 0.4 fF that the reset gate adds across the bank
SIZES = {
    "bank1": {"unit": 3.305, "fixed": 10.75},
    "bank2": {"unit": 2.015, "fixed": 5.95},
}
GAP = 1.0                                 # capm to capm, room for one met4 stub
# unit columns, upper and lower slot by bit, d for the dummy
UPPER = "3333221d"
LOWER = "33332210"
STUB = 0.4

# transmission gates, one finger per unit, so every branch has the same r*c
N_WIDTH, P_WIDTH, LENGTH = 0.42, 0.84, 0.15
INVERTER = 2 * CONTACT + LENGTH
INVERTER_PITCH = INVERTER + 0.47
CLEAR = 0.6

# reset gate, a native 3.3 v nfet of two fingers around top, left of the plate so that both
# terminals reach their plates directly
RESET_WIDTH, RESET_LENGTH = 1.5, 0.7
RESET_X0 = RING + 0.6
RESET_STRAP_GAP = 0.3
HVI_MARGIN = 0.25
RESET_ROOM = 3 * CONTACT + 2 * RESET_LENGTH + 2 * HVI_MARGIN + 0.6
MARKERS = {"hvi": (75, 20), "lvid": (81, 60)}

# rows, in um from the block's bottom edge
LINE_N = [1.0 + 0.6 * bit for bit in range(4)]
N_Y0 = 3.765
MIDDLE = 0.7
P_Y0 = N_Y0 + N_WIDTH + MIDDLE
P_Y1 = P_Y0 + P_WIDTH
LINE_P = [P_Y1 + 0.975 + 0.6 * bit for bit in range(4)]
TOP_STRIP = LINE_P[-1] + 0.7
NWELL_Y0 = N_Y0 + N_WIDTH + 0.4
# top and unit lines over opposite rows, 1.3 um apart, so an off unit couples little to top
TOP_Y = N_Y0 + N_WIDTH / 2
UNIT_Y = P_Y0 + P_WIDTH / 2


def capacitors(cv, sizes, x0, y0):
    unit, fixed = sizes["unit"], sizes["fixed"]
    height = 2 * unit + GAP
    pitch = unit + GAP

    # fixed halves at both ends, so the end columns of units see a capacitor as inner ones do
    right_fixed = x0 + fixed + GAP + len(UPPER) * pitch
    boxes = [(x0, y0, x0 + fixed, y0 + height), (right_fixed, y0, right_fixed + fixed, y0 + height)]
    kinds = [("fixed", "top"), ("fixed", "top")]
    for column, (upper, lower) in enumerate(zip(UPPER, LOWER)):
        x = x0 + fixed + GAP + column * pitch
        boxes.append((x, y0 + unit + GAP, x + unit, y0 + height))
        kinds.append(("upper", upper))
        boxes.append((x, y0, x + unit, y0 + unit))
        kinds.append(("lower", lower))
    tops, plate = mim_array(cv, boxes)

    # met4 stubs down out of the plate: lower units straight down, upper units down the gap on their right
    stubs = []
    for box, top, (kind, bit) in zip(boxes, tops, kinds):
        net = "top" if bit == "top" else f"u{bit}"
        if kind == "fixed":
            xc = snap((box[0] + box[2]) / 2)
            cv.box("met4", xc - 2 * STUB, plate.bottom - 0.5, xc + 2 * STUB, top.bottom + 0.1)
            stubs.append((net, xc))
            continue
        yc = (box[1] + box[3]) / 2
        if kind == "lower" and bit != "d":
            xc = snap((box[0] + box[2]) / 2)
            cv.box("met4", xc - STUB / 2, plate.bottom - 0.5, xc + STUB / 2, top.bottom + 0.1)
            stubs.append((net, xc))
            continue
        gap_x = box[2] + GAP / 2
        cv.box("met4", top.right - 0.1, yc - STUB / 2, gap_x + STUB / 2, yc + STUB / 2)
        if bit == "d":
            # the dummy's plates are shorted, so it stays out of the netlist
            via(cv, 3, gap_x, yc)
            continue
        cv.box("met4", gap_x - STUB / 2, plate.bottom - 0.5, gap_x + STUB / 2, yc + STUB / 2)
        stubs.append((net, gap_x))
    return plate, stubs


def switch_groups(stubs):
    """Each bit's fingers centred under its own stubs, which its unit line spans."""
    groups = {}
    for bit in range(4):
        xs = [x for net, x in stubs if net == f"u{bit}"]
        centre = (min(xs) + max(xs)) / 2
        fingers = 2 ** bit
        length = row_length([1] * fingers, LENGTH)
        groups[bit] = {"x0": snap(centre - length / 2), "fingers": fingers, "span": (min(xs), max(xs))}
    return groups


def tg_group(cv, bit, group):
    fingers, x0 = group["fingers"], group["x0"]
    n_contacts, n_spans, n_yc, n_strap = mos_row(cv, x0, N_Y0, N_WIDTH, LENGTH, [1] * fingers, "bottom")
    _, _, p_yc, p_strap = mos_row(cv, x0, P_Y0, P_WIDTH, LENGTH, [1] * fingers, "top")
    left, right = n_spans[0][0], n_spans[-1][1]
    xc = (left + right) / 2
    if fingers % 2 == 0:
        xc = n_contacts[fingers // 2]
    # a lone gate is widened to hold its contact
    left, right = min(left, xc - 0.135), max(right, xc + 0.135)
    strap(cv, left, right, n_strap, [xc])
    strap(cv, left, right, p_strap, [xc])
    cv.box("met1", xc - 0.13, LINE_N[bit], xc + 0.13, n_yc)
    via(cv, 1, xc, LINE_N[bit])
    cv.box("met1", xc - 0.13, p_yc, xc + 0.13, LINE_P[bit])
    via(cv, 1, xc, LINE_P[bit])

    # contacts alternate top and unit, top at both ends, each joined n to p across the middle
    for k, xk in enumerate(n_contacts):
        cv.box("met1", xk - 0.13, N_Y0, xk + 0.13, P_Y1)
        via(cv, 1, xk, TOP_Y if k % 2 == 0 else UNIT_Y)
    span = group["span"]
    cv.box("met2", min(span[0], x0) - 0.2, UNIT_Y - 0.15, max(span[1], n_contacts[-1]) + 0.2, UNIT_Y + 0.15)
    return n_yc, p_yc, (x0, n_contacts[-1] + CONTACT / 2)


def inverter(cv, bit, xs, n_yc, rails):
    # gate contact below the n row on the drain side, so the source runs straight down to vss
    source, drain = xs + CONTACT / 2, xs + CONTACT + LENGTH + CONTACT / 2
    for ya in (N_Y0, P_Y0):
        cv.box("diff", xs, ya, xs + INVERTER, ya + N_WIDTH)
        diff_contacts(cv, source, ya, ya + N_WIDTH)
        diff_contacts(cv, drain, ya, ya + N_WIDTH)
    cv.box("poly", xs + CONTACT, n_yc - 0.165, xs + CONTACT + LENGTH, P_Y0 + N_WIDTH + 0.13)
    cv.box("poly", xs + CONTACT, n_yc - 0.165, drain + 0.135, n_yc + 0.165)
    poly_contact(cv, drain, n_yc)
    cv.box("met1", drain - 0.13, LINE_N[bit], drain + 0.13, n_yc)
    via(cv, 1, drain, LINE_N[bit])
    cv.box("met1", source - 0.13, rails["vss"][0], source + 0.13, N_Y0 + N_WIDTH)
    cv.box("met1", source - 0.13, P_Y0, source + 0.13, rails["vdd"][1])
    cv.box("met1", drain - 0.13, N_Y0, drain + 0.13, LINE_P[bit])
    via(cv, 1, drain, LINE_P[bit])
    return drain


def marker(cv, name, x0, y0, x1, y1):
    cv.cell.shapes(cv.layer(name, MARKERS)).insert(kdb.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def reset_gate(cv, plate, fixed_x0):
    # contacts bot, top, bot, so the virtual ground sees one shared contact
    pitch = CONTACT + RESET_LENGTH
    contacts = [RESET_X0 + CONTACT / 2 + k * pitch for k in range(3)]
    x0, x1 = contacts[0] - CONTACT / 2, contacts[-1] + CONTACT / 2
    y0 = plate.bottom
    y1 = y0 + RESET_WIDTH
    cv.box("diff", x0, y0, x1, y1)
    for xc in contacts:
        diff_contacts(cv, xc, y0, y1)

    # gates and their strap, with the rst contact over the left bot contact
    strap_y0 = y1 + RESET_STRAP_GAP
    strap_y1 = strap_y0 + 0.33
    strap_yc = (strap_y0 + strap_y1) / 2
    for xc in contacts[:-1]:
        gate = xc + CONTACT / 2
        cv.box("poly", gate, y0 - 0.13, gate + RESET_LENGTH, strap_y1)
    cv.box("poly", contacts[0] - 0.165, strap_y0, contacts[1] + CONTACT / 2 + RESET_LENGTH, strap_y1)
    poly_contact(cv, contacts[0], strap_yc)
    cv.box("npc", contacts[0] - 0.185, strap_yc - 0.185, contacts[0] + 0.185, strap_yc + 0.185)

    # thick oxide and the native implant, every poly edge inside the oxide
    cv.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cv.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    marker(cv, "lvid", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    marker(cv, "hvi", x0 - HVI_MARGIN, y0 - HVI_MARGIN, x1 + HVI_MARGIN, strap_y1 + 0.22)

    # bot joined low in met2 and into the plate's edge in met3
    bot_y = y0 + 0.3
    for xc in (contacts[0], contacts[-1]):
        via(cv, 1, xc, bot_y)
    cv.box("met2", contacts[0] - 0.16, bot_y - 0.15, contacts[-1] + 0.16, bot_y + 0.15)
    via(cv, 2, contacts[-1], bot_y)
    cv.box("met3", contacts[-1] - 0.165, bot_y - 0.165, plate.left + 0.3, bot_y + 0.165)

    # top high, up to met4 and into the fixed piece's top plate
    top_y = y1 - 0.35
    via(cv, 1, contacts[1], top_y)
    via(cv, 2, contacts[1], top_y)
    via(cv, 3, contacts[1], top_y)
    cv.box("met3", contacts[1] - 0.25, top_y - 0.25, contacts[1] + 0.25, top_y + 0.25)
    cv.box("met4", contacts[1] - 0.165, top_y - 0.2, fixed_x0 + 1.0, top_y + 0.2)

    # rst out to the left edge
    via(cv, 1, contacts[0], strap_yc)
    rst_x = RING
    cv.box("met2", rst_x - 0.15, strap_yc - 0.15, contacts[0] + 0.16, strap_yc + 0.15)
    return (rst_x, strap_yc)


def switches(cv, x0, x1, groups, inverter_x0):
    top = TOP_STRIP + RING

    # taps: substrate below and at the lower sides, well above and at the upper sides
    tap_strip(cv, "p", x0, 0, x1, RING)
    tap_strip(cv, "n", x0, TOP_STRIP, x1, top)
    for xa in (x0, x1 - RING):
        tap_strip(cv, "p", xa, RING, xa + RING, NWELL_Y0 - 0.4)
        tap_strip(cv, "n", xa, NWELL_Y0 + 0.3, xa + RING, TOP_STRIP)
    cv.box("nwell", x0 - 0.18, NWELL_Y0, x1 + 0.18, top + 0.18)
    rails = {"vss": (0, RING + 0.3), "vdd": (top - RING - 0.3, top)}
    for low, high in rails.values():
        cv.box("met1", x0, low, x1, high)
    cv.cuts("mcon", x0 + 0.4, 0.06, x1 - 0.4, RING - 0.06, 0.17, 0.19)
    cv.cuts("mcon", x0 + 0.4, TOP_STRIP + 0.06, x1 - 0.4, top - 0.06, 0.17, 0.19)

    # transmission gates
    ends = []
    for bit, group in groups.items():
        n_yc, p_yc, end = tg_group(cv, bit, group)
        ends.append(end)
    tg_x0, tg_x1 = min(end[0] for end in ends), max(end[1] for end in ends)

    # bit inverters at the right end, then implants, lvt only under the switches
    dev_x1 = inverter_x0
    drains = {}
    for bit in range(4):
        drains[bit] = inverter(cv, bit, dev_x1, n_yc, rails)
        dev_x1 += INVERTER_PITCH
    dev_x1 -= INVERTER_PITCH - INVERTER
    cv.box("nsdm", tg_x0 - 0.125, N_Y0 - 0.125, dev_x1 + 0.125, N_Y0 + N_WIDTH + 0.125)
    cv.box("psdm", tg_x0 - 0.125, P_Y0 - 0.125, dev_x1 + 0.125, P_Y1 + 0.125)
    cv.box("lvtn", tg_x0 - 0.18, N_Y0 - 0.18, tg_x1 + 0.18, N_Y0 + N_WIDTH + 0.18)
    for yc in (n_yc, p_yc):
        cv.box("npc", tg_x0 - 0.1, yc - 0.185, dev_x1 + 0.1, yc + 0.185)

    # bit lines below, inverted bit lines above
    for bit in range(4):
        cv.box("met2", tg_x0 - 0.3, LINE_N[bit] - 0.15, drains[bit] + 0.16, LINE_N[bit] + 0.15)
        cv.box("met2", tg_x0 - 0.3, LINE_P[bit] - 0.15, drains[bit] + 0.16, LINE_P[bit] + 0.15)
    return {"top": top + 0.18, "rails": rails, "line_x": tg_x0 - 0.15}


def build(name, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cv = Canvas(name)
    sizes = SIZES[name]

    # capacitors above the switch row, whose height is fixed
    block_top = TOP_STRIP + RING + 0.18
    fixed_x0 = RING + CLEAR + 0.2 + RESET_ROOM
    plate, stubs = capacitors(cv, sizes, fixed_x0, block_top + 1.2)
    groups = switch_groups(stubs)
    top_x = [x for net, x in stubs if net == "top"]
    inverter_x0 = top_x[1] + 1.0
    x1 = max(plate.right, inverter_x0 + 3 * INVERTER_PITCH + INVERTER + CLEAR + RING)
    block = switches(cv, 0.0, x1, groups, inverter_x0)

    rst_at = reset_gate(cv, plate, fixed_x0)

    # stubs onto their lines, units on the p row's and top on the n row's
    cv.box("met2", top_x[0] - 0.2, TOP_Y - 0.15, top_x[1] + 0.2, TOP_Y + 0.15)
    for net, x in stubs:
        y = TOP_Y if net == "top" else UNIT_Y
        cv.box("met4", x - STUB / 2, y - 0.2, x + STUB / 2, plate.bottom - 0.4)
        via(cv, 3, x, y)
        via(cv, 2, x, y)
        cv.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)   # the bare stack is under met3.6's area

    # ports
    cv.label("met2", "top", top_x[0], TOP_Y, top_x[0] - 0.15, TOP_Y - 0.15, top_x[0] + 0.15, TOP_Y + 0.15)
    bot_x, bot_y = plate.left + sizes["fixed"] + 0.2 + GAP / 2, plate.bottom + 0.6
    cv.label("met3", "bot", bot_x, bot_y, bot_x - 0.15, bot_y - 0.15, bot_x + 0.15, bot_y + 0.15)
    for bit in range(4):
        x, y = block["line_x"], LINE_N[bit]
        cv.label("met2", f"b{bit}", x, y, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    x, y = rst_at
    cv.label("met2", "rst", x, y, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    for net, (low, high) in block["rails"].items():
        cv.label("met1", net, 1.0, (low + high) / 2, 0.5, low, 1.5, high)

    cv.write(path)
    return cv


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in SIZES:
        sys.exit("usage: bank.py bank1|bank2 OUT.gds")
    build(sys.argv[1], sys.argv[2])
