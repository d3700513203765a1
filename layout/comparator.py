import os
import sys

from primitives import CONTACT, Canvas, diff_contacts, kdb, poly_contact, tap_strip, via, via_stack

# the cell is drawn as two mirror halves about x = 0: u is the distance from that axis, and the
# left half carries xl, outl, inp, sl, slb and q where the right half carries xr, outr, inn, sr, srb and qb
GATE = 0.15
PITCH = CONTACT + GATE
EXTEND = 0.13                     # poly past diffusion
PAD = 0.165                       # half a poly contact's landing
NPC = 0.185

# strongarm rows, bottom up (um)
RAIL = (0.0, 0.4)
CLK_Y = 0.8
TAIL = (1.165, 0.75)              # eight fingers, 6 um
PAIR = (2.415, 1.25)              # four fingers a side, 5 um
INPUT_Y = 4.03
HIGH_Y = 4.73                     # second input track; the first is on the landings
CROSS_N = (5.25, 0.5)             # two fingers a side, 1 um
CROSS_Y = 6.4                     # gate landings of the cross-coupled inverters
OUTL_Y, OUTR_Y = 6.05, 6.75
CROSS_P = (7.05, 0.75)            # two fingers a side, 1.5 um
RESET = (8.15, 0.42)
RESET_Y = 8.935
UP_Y = 9.4                        # outl and outr change to met2 to cross the supply
VDD_RAIL = (9.7, 10.2)
VDD_TAP = (9.76, 10.05)
NWELL_Y = 6.5

# output inverters and nand latch, one column per gate net and one device a row in each column
COLUMNS = (0.3, 1.3, 2.3, 3.3)    # outl, sl, slb, qb on the left half
P_WIDTHS = (1.0, 2.0, 1.5, 0.84)
N_WIDTHS = (0.5, 1.0, 1.0, 1.0)
LOGIC_P_TOP = 12.35
LOGIC_N_BOTTOM = 14.0
O_Y, QB_Y, LOGIC_Y, Q_Y = 12.7, 13.1, 13.4, 13.7
LOGIC_NWELL_TOP = 13.0
TOP_RAIL = (15.2, 15.7)
TOP_TAP = (15.3, 15.59)

DUMMY_U = 2.175                   # dummies of the matched rows, one island a side
SPINE_U = 2.76                    # vss from the bottom rail up the dummies' outer contacts
CLK_U = 4.0
EDGE = 4.3
LINK_U = 4.4                      # met3 joining the two vss rails


class Half:
    """Draws at x = sign * u, so one description serves both halves."""

    def __init__(self, cv, sign):
        self.cv, self.sign = cv, sign

    def box(self, layer, u0, y0, u1, y1):
        return self.cv.box(layer, self.sign * u0, y0, self.sign * u1, y1)

    def contacts(self, u, y0, y1):
        diff_contacts(self.cv, self.sign * u, y0, y1)

    def gate_contact(self, u, y):
        poly_contact(self.cv, self.sign * u, y)
        self.box("npc", u - NPC, y - NPC, u + NPC, y + NPC)

    def via(self, level, u, y):
        via(self.cv, level, self.sign * u, y)

    def label(self, metal, text, u, y, half_width, half_height):
        x0, x1 = sorted((self.sign * (u - half_width), self.sign * (u + half_width)))
        self.cv.label(metal, text, self.sign * u, y, x0, y - half_height, x1, y + half_height)

    def strip(self, u, y0, y1):
        self.box("met1", u - 0.13, y0, u + 0.13, y1)


def island(half, u0, y0, width, gates, low=None, high=None):
    """Diffusion with a contact at each end and between gates; poly runs from low to high."""
    y1 = y0 + width
    length = (gates + 1) * CONTACT + gates * GATE
    half.box("diff", u0, y0, u0 + length, y1)
    contacts = [u0 + CONTACT / 2 + k * PITCH for k in range(gates + 1)]
    for u in contacts:
        half.contacts(u, y0, y1)
    low = y0 - EXTEND if low is None else low
    high = y1 + EXTEND if high is None else high
    spans = []
    for k in range(gates):
        left = u0 + CONTACT + k * PITCH
        half.box("poly", left, low, left + GATE, high)
        spans.append((left, left + GATE))
    return contacts, spans


def dummy(half, y0, width, contact_y):
    """A shorted device at a row's outer end, its gate landing joined to both contacts in li."""
    below = contact_y < y0
    low, high = (contact_y - PAD, None) if below else (None, contact_y + PAD)
    contacts, spans = island(half, DUMMY_U, y0, width, 1, low, high)
    u = (spans[0][0] + spans[0][1]) / 2
    half.box("poly", u - PAD, contact_y - PAD, u + PAD, contact_y + PAD)
    half.gate_contact(u, contact_y)
    edge, far = (y0, contact_y - PAD) if below else (y0 + width, contact_y + PAD)
    half.box("li", contacts[0] - 0.085, far, contacts[1] + 0.085, edge)
    half.box("met1", contacts[0] - 0.13, far, contacts[1] + 0.13, edge)
    return contacts


def crossover(cv, low, high, sign=1, turn=0.7):
    """Two met2 tracks swap at the axis, one jogging in met3 and the other in met4.

    With sign 1 the net low on the left rises in met3; with -1 the net low on the right does.
    Both jogs stay well above xl and xr, so each net of the pair sees the same neighbours."""
    half = Half(cv, sign)
    half.via(2, -turn, low)
    half.via(2, turn, high)
    half.box("met3", -turn - PAD, low - PAD, PAD, low + PAD)
    half.box("met3", -PAD, low - PAD, PAD, high + PAD)
    half.box("met3", -PAD, high - PAD, turn + PAD, high + PAD)
    for u, y, outward in ((-turn, high, -1), (turn, low, 1)):
        half.via(2, u, y)
        half.via(3, u, y)
        half.box("met3", u - outward * 0.19, y - 0.19, u + outward * 0.45, y + 0.19)
    half.box("met4", -turn - PAD, high - PAD, PAD, high + PAD)
    half.box("met4", -PAD, low - PAD, PAD, high + PAD)
    half.box("met4", -PAD, low - PAD, turn + PAD, low + PAD)


def strongarm(half):
    # dummies of the input pair and the cross-coupled pair; the vss spine runs up both
    dummy(half, PAIR[0], PAIR[1], PAIR[0] - 0.365)
    dummy(half, CROSS_N[0], CROSS_N[1], CROSS_N[0] + CROSS_N[1] + 0.3)
    dummy(half, CROSS_P[0], CROSS_P[1], CROSS_P[0] - 0.33)
    half.strip(SPINE_U, RAIL[1] - 0.2, CROSS_N[0] + CROSS_N[1] + 0.3 + PAD)
    half.strip(SPINE_U, CROSS_P[0], VDD_RAIL[0] + 0.25)

    # xnl over xpl on shared gates: outl, xl, outl below and outl, vdd, outl above
    n_top = CROSS_N[0] + CROSS_N[1]
    p_top = CROSS_P[0] + CROSS_P[1]
    contacts, spans = island(half, 0.735, CROSS_N[0], CROSS_N[1], 2, high=p_top + EXTEND)
    island(half, 0.735, CROSS_P[0], CROSS_P[1], 2)
    middle = contacts[1]
    half.box("poly", middle - PAD, CROSS_Y - PAD, middle + PAD, CROSS_Y + PAD)
    half.gate_contact(middle, CROSS_Y)
    half.strip(contacts[0], CROSS_N[0], p_top)
    half.strip(contacts[2], CROSS_N[0], UP_Y)
    half.strip(middle, CROSS_P[0], VDD_RAIL[0] + 0.25)

    # reset of outl, beside the axis island that resets xl and xr
    reset_top = RESET[0] + RESET[1]
    contacts, _ = island(half, 1.615, RESET[0], RESET[1], 1, high=RESET_Y + PAD)
    half.strip(contacts[1], RESET[0], VDD_RAIL[0] + 0.25)

    # xl from the pair straight up to its reset, xl from the outer pair column into xnl
    half.strip(0.44, PAIR[0], reset_top)
    half.strip(1.32, PAIR[0], n_top)
    for u in (0.44, 1.32):
        half.via(1, u, PAIR[0] + PAIR[1] / 2)
    half.box("met2", 0.28, PAIR[0] + PAIR[1] / 2 - 0.13, 1.48, PAIR[0] + PAIR[1] / 2 + 0.13)

    # outl up across the vdd rail in met2
    half.via(1, 1.76, UP_Y)
    half.box("met2", 1.63, UP_Y - 0.13, 1.89, O_Y + 0.13)
    half.box("met2", COLUMNS[0] + CONTACT / 2 - 0.16, O_Y - 0.13, 1.89, O_Y + 0.13)


def logic(half):
    """Inverters outl to sl to slb, then one nand of the latch, one column each."""
    points = []
    for u0, p_width, n_width in zip(COLUMNS, P_WIDTHS, N_WIDTHS):
        p_bottom = LOGIC_P_TOP - p_width
        n_top = LOGIC_N_BOTTOM + n_width
        p, spans = island(half, u0, p_bottom, p_width, 1, high=n_top + EXTEND)
        n, _ = island(half, u0, LOGIC_N_BOTTOM, n_width, 1)
        half.box("poly", u0, LOGIC_Y - PAD, spans[0][1], LOGIC_Y + PAD)
        half.gate_contact(p[0], LOGIC_Y)
        points.append({"inner": p[0], "outer": p[1], "p_bottom": p_bottom, "n_top": n_top})
    outl, sl, slb, qb = points

    # rails: sources of every column but the nand's second pfet, which is turned round
    for point in (outl, sl, slb):
        half.strip(point["inner"], VDD_RAIL[0] + 0.25, point["p_bottom"])
        half.strip(point["inner"], point["n_top"], TOP_RAIL[0] + 0.25)
    half.strip(qb["outer"], VDD_RAIL[0] + 0.25, qb["p_bottom"])

    # sl and slb straight through, each over to the next column's gate
    for one, other in ((outl, sl), (sl, slb)):
        half.strip(one["outer"], one["p_bottom"], one["n_top"])
        half.box("met1", one["outer"] - 0.13, LOGIC_Y - 0.13, other["inner"] + 0.13, LOGIC_Y + 0.13)

    # nand: q joined across the p row, nq across the n row
    half.box("met1", slb["outer"] - 0.13, LOGIC_P_TOP - 0.55, qb["inner"] + 0.13, LOGIC_P_TOP - 0.29)
    half.box("met1", slb["outer"] - 0.13, LOGIC_N_BOTTOM + 0.37, qb["inner"] + 0.13, LOGIC_N_BOTTOM + 0.63)

    # outl from its met2 run down to the first gate
    half.strip(outl["inner"], O_Y - 0.16, LOGIC_Y)
    half.via(1, outl["inner"], O_Y)
    return points


def build(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cv = Canvas("comparator")
    left, right = Half(cv, -1), Half(cv, 1)
    full = Half(cv, 1)

    # vss rail and taps at the bottom
    tap_strip(cv, "p", -LINK_U - 0.2, RAIL[0], EDGE, RAIL[0] + 0.29)
    cv.box("met1", -LINK_U - 0.2, RAIL[0], EDGE, RAIL[1])
    cv.cuts("mcon", -LINK_U, RAIL[0] + 0.06, EDGE - 0.3, RAIL[0] + 0.23, 0.17, 0.19)

    # tail: tail at even columns, vss at odd, clk strap below
    tail_y1 = TAIL[0] + TAIL[1]
    columns, spans = island(full, -1.905, TAIL[0], TAIL[1], 8, low=CLK_Y - PAD)
    cv.box("poly", spans[0][0], CLK_Y - PAD, spans[-1][1], CLK_Y + PAD)
    cv.box("npc", spans[0][0], CLK_Y - NPC, spans[-1][1], CLK_Y + NPC)
    for k, x in enumerate(columns):
        if k % 2:
            cv.box("met1", x - 0.13, RAIL[1] - 0.2, x + 0.13, tail_y1)
        else:
            cv.box("met1", x - 0.13, TAIL[0], x + 0.13, PAIR[0] + PAIR[1])
            via(cv, 1, x, TAIL[0] + TAIL[1] / 2)
    cv.box("met2", columns[0] - 0.16, TAIL[0] + TAIL[1] / 2 - 0.13, columns[-1] + 0.16, TAIL[0] + TAIL[1] / 2 + 0.13)
    for x in (-0.88, 0.0, 0.88):
        poly_contact(cv, x, CLK_Y)
        via(cv, 1, x, CLK_Y)
    cv.box("met2", -1.04, CLK_Y - 0.13, CLK_U + 0.13, CLK_Y + 0.13)

    # input pair: tail at even columns, xl and xr at odd, one strap a side above
    pair_y1 = PAIR[0] + PAIR[1]
    _, spans = island(full, -1.905, PAIR[0], PAIR[1], 8, high=INPUT_Y + PAD)
    for half, gates in ((left, spans[:4]), (right, spans[4:])):
        inner = min(abs(gates[0][0]), abs(gates[-1][1]))
        half.box("poly", inner, INPUT_Y - PAD, 1.925, INPUT_Y + PAD)
        half.gate_contact(1.76, INPUT_Y)

    for half in (left, right):
        strongarm(half)

    # input lines: each takes the lower track over its own half and the upper one over the other,
    # so the two are mirror images but for their common run to the left edge
    right_end = 1.92
    for x in (-1.76, 1.76):
        via(cv, 1, x, INPUT_Y)
    cv.box("met2", -EDGE, INPUT_Y - 0.13, -0.515, INPUT_Y + 0.13)
    cv.box("met2", 0.515, HIGH_Y - 0.13, right_end, HIGH_Y + 0.13)
    cv.box("met2", -EDGE, HIGH_Y - 0.13, -0.515, HIGH_Y + 0.13)
    cv.box("met2", 0.515, INPUT_Y - 0.13, right_end, INPUT_Y + 0.13)
    crossover(cv, INPUT_Y, HIGH_Y)
    for net, y in (("inp", INPUT_Y), ("inn", HIGH_Y)):
        cv.label("met2", net, -EDGE + 0.2, y, -EDGE, y - 0.13, -EDGE + 0.4, y + 0.13)

    # cross coupling: each output's met2 line over to the other side's gate landing, laid out as
    # the input lines are
    for half in (left, right):
        for u in (1.76, 0.88):
            half.via(1, u, OUTL_Y)
        half.box("met1", 1.19, CROSS_Y, 1.45, OUTR_Y)
        half.via(1, 1.32, OUTR_Y)
        half.box("met2", 0.515, OUTL_Y - 0.13, 1.92, OUTL_Y + 0.13)
        half.box("met2", 0.515, OUTR_Y - 0.13, 1.48, OUTR_Y + 0.13)
    crossover(cv, OUTL_Y, OUTR_Y)
    for net, half in (("outl", left), ("outr", right)):
        half.label("met2", net, 1.5, OUTL_Y, 0.1, 0.13)
    for net, half in (("xl", left), ("xr", right)):
        y = PAIR[0] + PAIR[1] / 2
        half.label("met2", net, 0.88, y, 0.1, 0.13)

    # resets of xl and xr on one island about the axis, its vdd in the middle
    _, spans = island(full, -0.585, RESET[0], RESET[1], 2, high=RESET_Y + PAD)
    cv.box("met1", -0.13, RESET[0], 0.13, VDD_RAIL[0] + 0.25)
    cv.box("poly", -2.055, RESET_Y - PAD, 2.055, RESET_Y + PAD)
    cv.box("npc", -2.055, RESET_Y - NPC, 2.055, RESET_Y + NPC)
    for x in (-0.44, 0.44):
        poly_contact(cv, x, RESET_Y)
        via(cv, 1, x, RESET_Y)
    cv.box("met2", -CLK_U - 0.13, RESET_Y - 0.13, CLK_U + 0.13, RESET_Y + 0.13)

    # clk up the right edge, outside the vss spine
    cv.box("met2", CLK_U - 0.13, CLK_Y - 0.13, CLK_U + 0.13, RESET_Y + 0.13)
    cv.label("met2", "clk", CLK_U, 5.0, CLK_U - 0.13, 4.8, CLK_U + 0.13, 5.2)

    # vdd rail
    tap_strip(cv, "n", -EDGE + 0.2, VDD_TAP[0], EDGE - 0.2, VDD_TAP[1])
    cv.box("met1", -EDGE, VDD_RAIL[0], EDGE, VDD_RAIL[1])
    cv.cuts("mcon", -EDGE + 0.4, VDD_TAP[0] + 0.06, EDGE - 0.4, VDD_TAP[1] - 0.06, 0.17, 0.19)

    # latch and buffers
    for half in (left, right):
        logic(half)
    stubs = {"q": [], "qb": []}
    for half, own, other in ((left, "q", "qb"), (right, "qb", "q")):
        u_slb, u_qb = COLUMNS[2] + CONTACT / 2 + PITCH, COLUMNS[3] + CONTACT / 2
        u_out = COLUMNS[3] + CONTACT / 2 + PITCH
        y, y_other = (Q_Y, QB_Y) if own == "q" else (QB_Y, Q_Y)
        half.box("met1", u_slb - 0.13, LOGIC_P_TOP, u_slb + 0.13, y + 0.16)
        half.box("met1", u_out - 0.13, y - 0.16, u_out + 0.13, LOGIC_N_BOTTOM)
        half.box("met1", u_qb - 0.13, min(LOGIC_Y, y_other - 0.16), u_qb + 0.13, max(LOGIC_Y, y_other + 0.16))
        for u, level in ((u_slb, y), (u_out, y), (u_qb, y_other)):
            half.via(1, u, level)
    for net, y in (("q", Q_Y), ("qb", QB_Y)):
        cv.box("met2", -COLUMNS[3] - 0.75, y - 0.13, EDGE, y + 0.13)
        cv.label("met2", net, EDGE - 0.2, y, EDGE - 0.4, y - 0.13, EDGE, y + 0.13)

    # vss rail at the top, joined to the bottom one in met3 at the left edge
    tap_strip(cv, "p", -LINK_U - 0.2, TOP_TAP[0], EDGE, TOP_TAP[1])
    cv.box("met1", -LINK_U - 0.2, TOP_RAIL[0], EDGE, TOP_RAIL[1])
    cv.cuts("mcon", -LINK_U, TOP_TAP[0] + 0.06, EDGE - 0.3, TOP_TAP[1] - 0.06, 0.17, 0.19)
    for y0, y1 in (RAIL, TOP_RAIL):
        via_stack(cv, kdb.DBox(-LINK_U - 0.2, y0, -LINK_U + 0.2, y1), "met1", "met3")
    cv.box("met3", -LINK_U - 0.2, RAIL[0], -LINK_U + 0.2, TOP_RAIL[1])

    # implants, wells, thresholds
    cv.box("nsdm", -3.03, RAIL[0] + 0.415, 3.03, CROSS_N[0] + CROSS_N[1] + 0.15)
    cv.box("psdm", -3.03, CROSS_P[0] - 0.125, 3.03, RESET[0] + RESET[1] + 0.125)
    cv.box("psdm", -4.155, LOGIC_P_TOP - max(P_WIDTHS) - 0.125, 4.155, LOGIC_P_TOP + 0.125)
    cv.box("nsdm", -4.155, LOGIC_N_BOTTOM - 0.125, 4.155, LOGIC_N_BOTTOM + max(N_WIDTHS) + 0.125)
    cv.box("nwell", -EDGE, NWELL_Y, EDGE, LOGIC_NWELL_TOP)
    cv.box("lvtn", -3.085, PAIR[0] - 0.18, 3.085, pair_y1 + 0.18)
    cv.box("lvtn", -3.085, CROSS_N[0] - 0.18, 3.085, CROSS_N[0] + CROSS_N[1] + 0.18)

    # supplies
    cv.label("met1", "vss", 0.0, RAIL[1] / 2, -0.5, RAIL[0], 0.5, RAIL[1])
    cv.label("met1", "vdd", 0.0, sum(VDD_RAIL) / 2, -0.5, VDD_RAIL[0], 0.5, VDD_RAIL[1])

    cv.write(path)
    return cv


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds")
