import os
import sys

from primitives import CONTACT, Canvas, diff_contacts, kdb, poly_contact, tap_strip, via, via_stack

# the cell is drawn as two mirror halves about x = 0, with u the distance from that axis; the left
# half holds xl, outl, inp and, across from outl's drains, the buffer of outr with sr, srb and qb
GATE = 0.15
PITCH = CONTACT + GATE
EXTEND = 0.13                     # poly past diffusion
PAD = 0.165                       # half a poly contact's landing
NPC = 0.185
ROW = 0.2                         # diffusion to a gate landing beside it

# strongarm, bottom up (um)
RAIL = (0.0, 0.4)
CLK_Y = 0.8
TAIL = (1.165, 1.125)             # eight fingers, 9 um
PAIR_FINGER = 4.0                 # two fingers a side, 8 um
PAIR_Y = TAIL[0] + TAIL[1] + 0.5
INPUT_Y = PAIR_Y + PAIR_FINGER + ROW + PAD
HIGH_Y = INPUT_Y + 0.7            # the inputs' second track
CROSS_N = (HIGH_Y + 0.45, 1.0)    # xnl and xnr
OUTL_Y = CROSS_N[0] + CROSS_N[1] + 0.3
CROSS_Y = OUTL_Y + 0.35           # gate landings of the cross-coupled pairs and the first buffers
OUTR_Y = OUTL_Y + 0.7
CROSS_P = (OUTR_Y + 0.3, 1.5)     # xpl and xpr
RESET = (CROSS_P[0] + CROSS_P[1] + 0.5, 0.42)
RESET_Y = RESET[0] + RESET[1] + ROW + PAD
UP_Y = RESET_Y + 0.45             # sl and sr change to met2 to cross the supply
VDD_RAIL = (UP_Y + 0.3, UP_Y + 0.8)
VDD_TAP = (VDD_RAIL[0] + 0.06, VDD_RAIL[0] + 0.35)
NWELL_Y = CROSS_N[0] + CROSS_N[1] + 0.55

# columns (u of each island's inner edge)
CROSS_U = (0.295, 0.735)          # xnl, xpl
DUMMY_U = 1.735                   # dummies of the input pair and the cross-coupled rows
BUFFER_U = 2.735                  # first buffer, n 0.5 um and p 2 um
SPINE_U = 2.32                    # vss from the bottom rail up the dummies' outer contacts
CLK_U = 3.9
EDGE = 4.2
LINK_U = 4.3                      # met3 joining the two vss rails

# second buffer and nand of the latch on each half, inner column first
LOGIC_U = (0.3, 1.3, 2.3)         # nand gate on q or qb, nand gate on slb or srb, second buffer's pfet
LOGIC_P = (0.84, 2.25, 1.0)       # the second buffer's pfet is two 1 um fingers
LOGIC_N = (1.5, 1.5, 1.0)
LOGIC_P_TOP = VDD_TAP[1] + 0.3 + max(LOGIC_P)
O_Y = LOGIC_P_TOP + 0.35
QB_Y = O_Y + 0.4
LOGIC_Y = QB_Y + 0.45
Q_Y = LOGIC_Y + 0.45
LOGIC_N_BOTTOM = Q_Y + 0.3
LOGIC_NWELL_TOP = LOGIC_P_TOP + 0.6
TOP_TAP = (LOGIC_N_BOTTOM + max(LOGIC_N) + 0.3, LOGIC_N_BOTTOM + max(LOGIC_N) + 0.59)
TOP_RAIL = (TOP_TAP[0] - 0.1, TOP_TAP[1] + 0.11)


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


def landing(half, u0, u1, y):
    """Gate landing at u0 on a poly bar reaching over to u1."""
    half.box("poly", min(u0 - PAD, u1), y - PAD, max(u0 + PAD, u1), y + PAD)
    half.gate_contact(u0, y)


def dummy(half, u0, y0, width, below):
    """A shorted device at a row's end, its gate landing joined to both contacts in li and met1."""
    contact_y = y0 - ROW - PAD if below else y0 + width + ROW + PAD
    low, high = (contact_y - PAD, None) if below else (None, contact_y + PAD)
    contacts, spans = island(half, u0, y0, width, 1, low, high)
    u = (spans[0][0] + spans[0][1]) / 2
    landing(half, u, u, contact_y)
    edge, far = (y0, contact_y - PAD) if below else (y0 + width, contact_y + PAD)
    half.box("li", contacts[0] - 0.085, far, contacts[1] + 0.085, edge)
    half.box("met1", contacts[0] - 0.13, far, contacts[1] + 0.13, edge)
    return contacts


def crossover(cv, low, high, turn=0.7):
    """Two met2 tracks swap at the axis: the net low on the left rises in met3, the other falls in met4.

    Both jogs stay well above the met1 below, so each net of the pair sees the same neighbours."""
    via(cv, 2, -turn, low)
    via(cv, 2, turn, high)
    cv.box("met3", -turn - PAD, low - PAD, PAD, low + PAD)
    cv.box("met3", -PAD, low - PAD, PAD, high + PAD)
    cv.box("met3", -PAD, high - PAD, turn + PAD, high + PAD)
    for x, y, outward in ((-turn, high, -1), (turn, low, 1)):
        via(cv, 2, x, y)
        via(cv, 3, x, y)
        x0, x1 = sorted((x - outward * 0.19, x + outward * 0.45))
        cv.box("met3", x0, y - 0.19, x1, y + 0.19)
    cv.box("met4", -turn - PAD, high - PAD, PAD, high + PAD)
    cv.box("met4", -PAD, low - PAD, PAD, high + PAD)
    cv.box("met4", -PAD, low - PAD, turn + PAD, low + PAD)


def strongarm(half):
    """One side's cross-coupled pair, its resets and the first buffer of the other side's output."""
    n_top = CROSS_N[0] + CROSS_N[1]
    p_top = CROSS_P[0] + CROSS_P[1]

    # dummies at the outer ends of the input pair and the cross-coupled rows; the spine ties the n ones
    dummy(half, DUMMY_U, PAIR_Y, PAIR_FINGER, False)
    dummy(half, DUMMY_U, CROSS_N[0], CROSS_N[1], True)
    contacts = dummy(half, DUMMY_U, CROSS_P[0], CROSS_P[1], False)
    half.strip(SPINE_U, RAIL[1] - 0.2, n_top)
    half.strip(contacts[1], p_top, VDD_RAIL[0] + 0.25)

    # xnl over xpl, their gates joined on a bar out to the landing beside xpl's source
    xnl, n_gate = island(half, CROSS_U[0], CROSS_N[0], CROSS_N[1], 1, high=CROSS_Y + PAD)
    xpl, _ = island(half, CROSS_U[1], CROSS_P[0], CROSS_P[1], 1, low=CROSS_Y - PAD)
    landing(half, xpl[1], n_gate[0][0], CROSS_Y)
    half.box("met1", xpl[1] - 0.13, CROSS_Y - PAD, xpl[1] + 0.13, OUTR_Y + 0.16)
    half.via(1, xpl[1], OUTR_Y)

    # first buffer of the other side's output: vss from the dummy, vdd up, out through the gap
    n, gate = island(half, BUFFER_U, CROSS_N[0], 0.5, 1, high=CROSS_P[0] + 2.0 + EXTEND)
    p, _ = island(half, BUFFER_U, CROSS_P[0], 2.0, 1)
    landing(half, n[0], gate[0][1], CROSS_Y)
    half.box("met1", n[0] - 0.13, CROSS_Y - PAD, n[0] + 0.13, OUTR_Y + 0.16)
    half.via(1, n[0], OUTR_Y)
    half.box("met1", DUMMY_U + CONTACT / 2 + PITCH - 0.13, CROSS_N[0] + 0.12, n[0] + 0.13, CROSS_N[0] + 0.38)
    half.strip(p[0], CROSS_P[0] + 2.0, VDD_RAIL[0] + 0.25)
    half.strip(n[1], CROSS_N[0], UP_Y)
    half.via(1, n[1], UP_Y)

    # outl from xnl's drain through xpl's to its reset, and onto the low track
    reset, _ = island(half, 0.855, RESET[0], RESET[1], 1, high=RESET_Y + PAD)
    half.strip(xnl[1], CROSS_N[0], RESET[0] + 0.12)
    half.via(1, xnl[1], OUTL_Y)
    half.box("met2", 0.515, OUTL_Y - 0.13, xnl[1] + 0.16, OUTL_Y + 0.13)
    half.box("met2", 0.515, OUTR_Y - 0.13, n[0] + 0.16, OUTR_Y + 0.13)

    # vdd: xpl's source, the reset's
    half.strip(xpl[1], CROSS_P[0], p_top)
    half.strip(reset[1], p_top - 0.2, VDD_RAIL[0] + 0.25)

    # xl straight from the pair through xnl's source to the axis reset, narrow between them to keep
    # away from outl
    half.strip(xnl[0], PAIR_Y, n_top)
    half.box("met1", xnl[0] - 0.07, n_top - 0.2, xnl[0] + 0.07, RESET[0] + 0.2)
    half.strip(xnl[0], RESET[0], RESET[0] + RESET[1])


def logic(half, own_y, other_y):
    """Second buffer, then the nand whose output runs on own_y and whose other input on other_y."""
    columns = []
    for u0, p_width, n_width in zip(LOGIC_U[:2], LOGIC_P, LOGIC_N):
        p_bottom = LOGIC_P_TOP - p_width
        p, spans = island(half, u0, p_bottom, p_width, 1, high=LOGIC_N_BOTTOM + n_width + EXTEND)
        n, _ = island(half, u0, LOGIC_N_BOTTOM, n_width, 1)
        landing(half, p[1], spans[0][0], LOGIC_Y)
        columns.append({"p": p, "n": n, "p_bottom": p_bottom, "n_top": LOGIC_N_BOTTOM + n_width})
    nand_q, nand_s = columns

    # second buffer: a two-finger pfet, vdd at its ends, over an nfet under its outer finger
    p_bottom = LOGIC_P_TOP - LOGIC_P[2]
    n_top = LOGIC_N_BOTTOM + LOGIC_N[2]
    p, spans = island(half, LOGIC_U[2], p_bottom, LOGIC_P[2], 2, high=LOGIC_P_TOP + 0.25)
    n, n_gate = island(half, LOGIC_U[2] + PITCH, LOGIC_N_BOTTOM, LOGIC_N[2], 1, low=LOGIC_Y - PAD)
    half.box("poly", spans[1][0], LOGIC_P_TOP, spans[1][1], LOGIC_Y)
    half.box("poly", spans[0][0], LOGIC_P_TOP + 0.1, spans[1][1], LOGIC_P_TOP + 0.25)
    landing(half, p[2], n_gate[0][0], LOGIC_Y)
    for u in (p[0], p[2]):
        half.strip(u, VDD_RAIL[0] + 0.25, p_bottom)
    half.strip(n[1], n_top, TOP_RAIL[0] + 0.25)
    half.strip(p[1], p_bottom, n_top)
    half.box("met1", nand_s["p"][1] - 0.13, LOGIC_Y - 0.13, p[1] + 0.13, LOGIC_Y + 0.13)

    # its input from the core: met2 up to below the landing, then met1
    half.box("met2", p[2] - 0.13, UP_Y - 0.13, p[2] + 0.13, O_Y + 0.13)
    half.via(1, p[2], O_Y)
    half.strip(p[2], O_Y - 0.16, LOGIC_Y)

    # nand supplies
    half.strip(nand_q["p"][1], VDD_RAIL[0] + 0.25, nand_q["p_bottom"])
    half.strip(nand_s["p"][1], VDD_RAIL[0] + 0.25, nand_s["p_bottom"])
    half.strip(nand_s["n"][1], nand_s["n_top"], TOP_RAIL[0] + 0.25)

    # nq across the n row; the output straight through the gap and over from the other pfet
    half.box("met1", nand_q["n"][1] - 0.13, LOGIC_N_BOTTOM + 0.37, nand_s["n"][0] + 0.13, LOGIC_N_BOTTOM + 0.63)
    out, gate = nand_q["p"][0], nand_q["p"][1]
    half.strip(out, nand_q["p_bottom"], nand_q["n_top"])
    half.strip(nand_s["p"][0], nand_s["p_bottom"], own_y + 0.13)
    half.box("met1", out - 0.13, own_y - 0.13, nand_s["p"][0] + 0.13, own_y + 0.13)
    half.via(1, out, own_y)

    # the other output's track down or up to this nand's second gate
    half.box("met1", gate - 0.13, min(LOGIC_Y, other_y - 0.16), gate + 0.13, max(LOGIC_Y, other_y + 0.16))
    half.via(1, gate, other_y)


def build(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cv = Canvas("comparator")
    left, right = Half(cv, -1), Half(cv, 1)
    full = Half(cv, 1)

    # vss rail and taps at the bottom
    tap_strip(cv, "p", -LINK_U - 0.2, RAIL[0], EDGE, RAIL[0] + 0.29)
    cv.box("met1", -LINK_U - 0.2, RAIL[0], EDGE, RAIL[1])
    cv.cuts("mcon", -LINK_U, RAIL[0] + 0.06, EDGE - 0.3, RAIL[0] + 0.23, 0.17, 0.19)

    # tail: tail at the even columns under the pair's, vss at the odd, clk strap below
    tail_y1 = TAIL[0] + TAIL[1]
    tail_join = round((TAIL[0] + TAIL[1] / 2) / 0.01) * 0.01    # off the grid, the via and its bar would snap apart
    pair_y1 = PAIR_Y + PAIR_FINGER
    columns, spans = island(full, -1.905, TAIL[0], TAIL[1], 8, low=CLK_Y - PAD)
    cv.box("poly", spans[0][0], CLK_Y - PAD, spans[-1][1], CLK_Y + PAD)
    cv.box("npc", spans[0][0], CLK_Y - NPC, spans[-1][1], CLK_Y + NPC)
    for k, x in enumerate(columns):
        if k % 2:
            cv.box("met1", x - 0.13, RAIL[1] - 0.2, x + 0.13, tail_y1)
        else:
            cv.box("met1", x - 0.13, TAIL[0], x + 0.13, pair_y1 if abs(x) < 1.0 else tail_y1)
            via(cv, 1, x, tail_join)
            if abs(x) < 1.0:
                poly_contact(cv, x, CLK_Y)
                via(cv, 1, x, CLK_Y)
    cv.box("met2", columns[0] - 0.16, tail_join - 0.13, columns[-1] + 0.16, tail_join + 0.13)
    cv.box("met2", columns[0] - 0.16, CLK_Y - 0.13, CLK_U + 0.13, CLK_Y + 0.13)

    # input pair, tail, xl, tail, xr, tail; each side's strap above, landing over the outer tail column
    _, spans = island(full, -1.025, PAIR_Y, PAIR_FINGER, 4, high=INPUT_Y + PAD)
    for half, gates in ((left, spans[:2]), (right, spans[2:])):
        inner = min(abs(gates[0][0]), abs(gates[-1][1]))
        half.box("poly", inner, INPUT_Y - PAD, 1.045, INPUT_Y + PAD)
        half.gate_contact(0.88, INPUT_Y)
        half.via(1, 0.88, INPUT_Y)

    # input lines: each takes the lower track over its own half and the upper one over the other,
    # so the two are mirror images but for their common run to the left edge
    cv.box("met2", -EDGE, INPUT_Y - 0.13, -0.515, INPUT_Y + 0.13)
    cv.box("met2", -EDGE, HIGH_Y - 0.13, -0.515, HIGH_Y + 0.13)
    cv.box("met2", 0.515, INPUT_Y - 0.13, 1.04, INPUT_Y + 0.13)
    cv.box("met2", 0.515, HIGH_Y - 0.13, 1.04, HIGH_Y + 0.13)
    crossover(cv, INPUT_Y, HIGH_Y)
    for net, y in (("inp", INPUT_Y), ("inn", HIGH_Y)):
        cv.label("met2", net, -EDGE + 0.2, y, -EDGE, y - 0.13, -EDGE + 0.4, y + 0.13)

    for half in (left, right):
        strongarm(half)

    # cross coupling: each output on the lower track over its own half and the upper one over the
    # other, where it lands on the cross-coupled gates and the first buffer
    crossover(cv, OUTL_Y, OUTR_Y)
    for net, half in (("outl", left), ("outr", right)):
        half.label("met2", net, 0.75, OUTL_Y, 0.1, 0.13)
    for net, half in (("xl", left), ("xr", right)):
        half.label("met1", net, 0.44, PAIR_Y + PAIR_FINGER / 2, 0.1, 0.2)

    # resets of xl and xr on one island about the axis, its vdd in the middle
    island(full, -0.585, RESET[0], RESET[1], 2, high=RESET_Y + PAD)
    cv.box("met1", -0.13, RESET[0], 0.13, VDD_RAIL[0] + 0.25)
    cv.box("poly", -1.295, RESET_Y - PAD, 1.295, RESET_Y + PAD)
    cv.box("npc", -1.295, RESET_Y - NPC, 1.295, RESET_Y + NPC)
    for x in (-0.44, 0.44):
        poly_contact(cv, x, RESET_Y)
        via(cv, 1, x, RESET_Y)
    cv.box("met2", -CLK_U - 0.13, RESET_Y - 0.13, CLK_U + 0.13, RESET_Y + 0.13)

    # clk up the right edge, outside the vss spine and the buffer
    cv.box("met2", CLK_U - 0.13, CLK_Y - 0.13, CLK_U + 0.13, RESET_Y + 0.13)
    cv.label("met2", "clk", CLK_U, CLK_Y + 2.0, CLK_U - 0.13, CLK_Y + 1.8, CLK_U + 0.13, CLK_Y + 2.2)

    # vdd rail
    tap_strip(cv, "n", -EDGE + 0.2, VDD_TAP[0], EDGE - 0.2, VDD_TAP[1])
    cv.box("met1", -EDGE, VDD_RAIL[0], EDGE, VDD_RAIL[1])
    cv.cuts("mcon", -EDGE + 0.4, VDD_TAP[0] + 0.06, EDGE - 0.4, VDD_TAP[1] - 0.06, 0.17, 0.19)

    # latch: q from the right half's nand, qb from the left's, each on a short track over to the other
    logic(right, Q_Y, QB_Y)
    logic(left, QB_Y, Q_Y)
    for net, y, x0, x1 in (("q", Q_Y, -1.045, 0.605), ("qb", QB_Y, -0.605, 1.045)):
        cv.box("met2", x0, y - 0.13, x1, y + 0.13)
        cv.label("met2", net, x1 - 0.2, y, x1 - 0.4, y - 0.13, x1, y + 0.13)

    # vss rail at the top, joined to the bottom one in met3 at the left edge
    tap_strip(cv, "p", -LINK_U - 0.2, TOP_TAP[0], EDGE, TOP_TAP[1])
    cv.box("met1", -LINK_U - 0.2, TOP_RAIL[0], EDGE, TOP_RAIL[1])
    cv.cuts("mcon", -LINK_U, TOP_TAP[0] + 0.06, EDGE - 0.3, TOP_TAP[1] - 0.06, 0.17, 0.19)
    for y0, y1 in (RAIL, TOP_RAIL):
        via_stack(cv, kdb.DBox(-LINK_U - 0.2, y0, -LINK_U + 0.2, y1), "met1", "met3")
    cv.box("met3", -LINK_U - 0.2, RAIL[0], -LINK_U + 0.2, TOP_RAIL[1])

    # implants, wells, thresholds
    n_top = CROSS_N[0] + CROSS_N[1]
    cv.box("nsdm", -3.59, RAIL[0] + 0.415, 3.59, n_top + 0.15)
    cv.box("psdm", -3.59, CROSS_P[0] - 0.125, 3.59, RESET[0] + RESET[1] + 0.125)
    cv.box("psdm", -3.6, LOGIC_P_TOP - max(LOGIC_P) - 0.125, 3.6, LOGIC_P_TOP + 0.125)
    cv.box("nsdm", -3.6, LOGIC_N_BOTTOM - 0.125, 3.6, LOGIC_N_BOTTOM + max(LOGIC_N) + 0.125)
    cv.box("nwell", -EDGE, NWELL_Y, EDGE, LOGIC_NWELL_TOP)
    cv.box("lvtn", -DUMMY_U - 0.91, PAIR_Y - 0.18, DUMMY_U + 0.91, pair_y1 + 0.18)
    cv.box("lvtn", -DUMMY_U - 0.91, CROSS_N[0] - 0.18, DUMMY_U + 0.91, n_top + 0.18)

    # supplies
    cv.label("met1", "vss", 0.0, RAIL[1] / 2, -0.5, RAIL[0], 0.5, RAIL[1])
    cv.label("met1", "vdd", 0.0, sum(VDD_RAIL) / 2, -0.5, VDD_RAIL[0], 0.5, VDD_RAIL[1])

    cv.write(path)
    return cv


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds")
