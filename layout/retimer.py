import os
import sys

from primitives import CONTACT, INNER, Canvas, diff_contacts, kdb, poly_contact, tap_strip, via

# The upper row holds half of the clock buffer and the flip-flop on q; the lower row is drawn as its
# mirror image about the vss rail, so qs1 and bs1 and the dac gates carry the same wiring. In the upper row
# bs1 names the lower row's slave node, which the cross-coupled inverters take as gates. Only the master on q
# decides, and qm1 drives the upper row's complement stage alone: the lower row's master inverter takes its
# gates from the upper row's qmb, and the lower row's complement stage, on qmb too, gives qmc, the upper row's
# master inverter's input.
# A stage is an n and a p diffusion on one set of columns: contacts by net, [gate] or [n gate/p gate].
# "rail" is vss below and vdd above, "<" or ">" lengthens a contact on that side, and a contact "n/p"
# has a net of its own on each diffusion.
STAGES = [
    ("power_down", 0.42, 0.42, "rail [pd] qpdb"),
    ("c1", 1.5, 2.0, "rail/ck1 [qpdb] <qckf/rail [clkin] ck1 [clkin] qckf/rail> [qpdb] rail/ck1"),
    ("c2", 1.125, 2.25, "rail [ck1] clk [ck1] rail [ck1] clk [ck1] rail"),
    ("c3", 1, 2, "rail [clk] clkn [clk] rail"),
    ("master_force", 0.42, 1.0, "rail [hold] qm1"),
    ("master", 0.42, 0.42, "q [clk/clkn] qm1"),
    ("complement", 0.7, 2.1, "rail [qmi] qmb"),
    ("master_hold", 1.0, 1.0, "qm1 [qm2] [clkn/clk] <rail"),
    ("master_inverter", 0.75, 2.25, "rail [qmc] qm2 [qmc] rail [qmc] qm2 [qmc] rail"),
    ("slave_gate", 0.75, 1.5, "qm2 [clkn/clk] qs1 [clkn/clk] qm2 [clkn/clk] qs1 [clkn/clk] qm2"),
    ("slave_cross", 0.42, 0.84, "qs1 [bs1] rail"),
    ("output", 1.4, 2.8, "rail/qoh [qs1] dout"),
    ("output_gate", 0.42, 0.84, "rail [pd] dout/qoh [pd] rail"),
    ("enable_header", 0.42, 0.42, "rail [pd] qen/qenh"),
    ("enable", 0.42, 0.42, "rail/qenh [rst] qen"),
    ("off", 0.42, 0.42, "rail [qen] qoff"),
    ("nand_footer", 1.6, 0.42, "rail [qen] qdf/dnp"),
    ("nand", 1.5, 3.75, "qdf/rail [qs1] dnp [qs1] qdf/rail"),
    ("nand_footer_right", 1.6, 0.42, "qdf/dnp [qen] rail"),
    ("nor", 0.6, 1.5, "rail/qdh [qs1] dnn [qs1] rail/qdh"),
    ("nor_header", 0.42, 1.5, "rail [qoff] dnn/qdh [qoff] rail [qoff] dnn/qdh [qoff] rail"),
]
LENGTH = 0.15
# the master's clocked keeper is lvt, its gates 0.35 um long as the lvt pfet needs, for a fast regeneration
# at slow_cold; every other gate is 0.15 um
GATE_LENGTH = {"master_hold": 0.35}
LVT = ("master_hold",)
WIDEN = 0.25            # keeps a strip or a gate clear of the gate contact beside the lengthened contact
OFFSET = 0.2            # a channel contact stands beside its gate, clear of the next column's strip
STAGE_GAP = 0.4
LEFT = 0.32
# the stages up to the master stand at the diffusion spacing, so the master and every stage after it keep
# their places and the ports their positions in the core floorplan
CLOSE_GAP = 0.27
CLOSE = ("power_down", "c1", "c2", "c3", "master_force", "master")
SLAVE_LINKS = (0.5, 1.5)
LINK_PITCH = 0.7        # the two met3 links across the rows at the master inverters, at met3's width and spacing
# the slave's own keepers stood after its gate; the stages from the slave's cross-coupled pair on stand where
# they stood, so the ports keep their positions in the core floorplan
FIXED = {"slave_cross": 18.16}

# heights above the vss rail's centre line, upper row
RAIL = 0.45
TAP = 0.3
CLOCK_N = {"clkn": 0.95, "clk": 1.65}
N_TOP = 2.6
CHANNEL = (N_TOP + 0.55, N_TOP + 1.15)
P_BOTTOM = N_TOP + 1.7
CLOCK_P = {"clk": P_BOTTOM + 1.95, "clkn": P_BOTTOM + 2.65}
VDD_RAIL = (P_BOTTOM + 3.95, P_BOTTOM + 4.6)
N_TAP = (P_BOTTOM + 4.1, P_BOTTOM + 4.45)
FOOTER_BAR = 0.7        # met1 under the n rows joining a nand's footer to its stack
OVER_P = P_BOTTOM + 0.6

# met2 tracks: nets with a gate contact on the channel's two levels, the others over the diffusions,
# so the strips across the channel stay short; the clock nets have their own tracks outside the rows
TRACK_Y = {"clkin": CHANNEL[0], "clk": CHANNEL[0], "qm2": CHANNEL[0], "bs1": CHANNEL[0],
           "qen": CHANNEL[0], "dnp": CHANNEL[0], "dnn": CHANNEL[0],
           "ck1": CHANNEL[1], "qm1": CHANNEL[1], "qs1": CHANNEL[1],
           # the complement stage's input and the master inverter's, each joined row by row after the mirror
           "qmi": CHANNEL[0], "qmc": CHANNEL[1],
           "dout": N_TOP - 0.25, "q": P_BOTTOM + 0.21, "qmb": P_BOTTOM + 0.21, "qoh": OVER_P, "qenh": OVER_P, "qdh": OVER_P}
FOOTERS = ("qckf", "qdf")

# the forcing stage's gates are wired row by row: the upper row's nfet takes pd and its pfet is tied off,
# the lower row's pfet takes bpdb and its nfet is tied off
HOLD = "hold"
TIE_OFFSET = 0.4        # tie-off contact beyond the diffusion
BPDB_Y = 6.75           # bpdb's met3 from the pdb level to the forcing stage, below pd's met3

# the static levels run above the p rows and land on their gates from above: pd on met3 across the
# whole cell, the others on met2 where no clock track runs. A stage that both takes and makes a level
# has its output below its input, so the input's landing clears the output's riser.
LEVELS = {"pd": ("met3", P_BOTTOM + 3.15), "rst": ("met2", P_BOTTOM + 3.15), "qpdb": ("met2", P_BOTTOM + 2.6),
          "qen": ("met2", P_BOTTOM + 2.5), "qoff": ("met2", P_BOTTOM + 1.9)}
PAD = 0.165
STRIP = 0.13            # rail strips
CROSS = 0.08            # strips across the channel, narrow to keep neighbouring columns from coupling
TRACK = 0.1
CLEAR = 0.14            # metal spacing


def parse(text):
    items = []
    for token in text.split():
        if token.startswith("["):
            nets = token.strip("[]").split("/")
            items.append(("gate", nets[0], nets[-1], None))
        else:
            side = "left" if token.startswith("<") else "right" if token.endswith(">") else None
            nets = token.strip("<>").split("/")
            items.append(("contact", nets[0], nets[-1], side))
    return items


def diffusion(cv, x0, y0, y1, items, length=LENGTH):
    """One diffusion of contacts and gates; returns each item's centre and the right edge."""
    x, centres, previous = x0, [], None
    for kind, n_net, p_net, extra in items:
        if kind == "contact":
            left = WIDEN if extra == "left" else 0.0
            centres.append(x + left + CONTACT / 2)
            diff_contacts(cv, centres[-1], y0, y1)
            x += CONTACT + (WIDEN if extra else 0.0)
        else:
            if previous == "gate":
                x += INNER
            centres.append(x + length / 2)
            x += length
        previous = kind
    cv.box("diff", x0, y0, x, y1)
    return centres, x


def signal(net):
    return net != "rail"


def channel_metal(item):
    """Span of a contact column's met1 in the channel, or None."""
    kind, n_net, p_net, _ = item
    if kind != "contact":
        return None
    if signal(n_net) and n_net == p_net:
        return (N_TOP, P_BOTTOM)
    low = TRACK_Y[n_net] + 0.16 if signal(n_net) and N_TOP < TRACK_Y.get(n_net, 0) < P_BOTTOM else None
    high = TRACK_Y[p_net] - 0.16 if signal(p_net) and N_TOP < TRACK_Y.get(p_net, 0) < P_BOTTOM else None
    if low is None and high is None:
        return None
    return (N_TOP if low is not None else high, P_BOTTOM if high is not None else low)


def metal_above(item, p_top):
    """Span of a contact column's met1 above its p diffusion, or None."""
    kind, n_net, p_net, _ = item
    if kind != "contact":
        return None
    if p_net == "rail":
        return (p_top, VDD_RAIL[0])
    if p_net in LEVELS:
        return (p_top, LEVELS[p_net][1] + 0.16)
    if p_net in CLOCK_P:
        return (p_top, CLOCK_P[p_net] + 0.16)
    return None


def blocks(span, y, half=PAD):
    return span is not None and span[0] < y + half + CLEAR and span[1] > y - half - CLEAR


def pad(cv, x, y):
    cv.box("poly", x - PAD, y - PAD, x + PAD, y + PAD)
    poly_contact(cv, x, y)
    via(cv, 1, x, y)


def landing(cv, net, x, y):
    """A level's gate contact from poly up to its own metal."""
    pad(cv, x, y)
    cv.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    if LEVELS[net][0] == "met3":
        via(cv, 2, x, y)


def riser(cv, net, x, y0):
    """A level's output contact up to its own metal."""
    y = LEVELS[net][1]
    cv.box("met1", x - CROSS, y0, x + CROSS, y + 0.16)
    via(cv, 1, x, y)
    if LEVELS[net][0] == "met3":
        via(cv, 2, x, y)


def stage(cv, x0, n_width, p_width, items, points, length=LENGTH):
    n_y0, p_y1 = N_TOP - n_width, P_BOTTOM + p_width
    centres, x1 = diffusion(cv, x0, n_y0, N_TOP, items, length)
    diffusion(cv, x0, P_BOTTOM, p_y1, items, length)

    # contacts: rails outward, shared nets across the channel, a net on one diffusion only to its own
    # track, footers down to their bar, levels up to theirs, the clock nets on to their tracks
    for (kind, n_net, p_net, _), x in zip(items, centres):
        if kind != "contact":
            continue
        if n_net == "rail":
            cv.box("met1", x - STRIP, RAIL - 0.1, x + STRIP, n_y0)
        elif n_net in FOOTERS:
            cv.box("met1", x - STRIP, FOOTER_BAR - 0.09, x + STRIP, n_y0)
            points.setdefault((n_net, "footer"), []).append(x)
        if p_net == "rail":
            cv.box("met1", x - STRIP, p_y1, x + STRIP, VDD_RAIL[0] + 0.1)
        elif p_net in LEVELS:
            riser(cv, p_net, x, p_y1)
            points.setdefault((p_net, "level"), []).append(x)
        if signal(n_net) and n_net == p_net:
            low, high = CLOCK_N.get(n_net, N_TOP), CLOCK_P.get(n_net, P_BOTTOM)
            cv.box("met1", x - CROSS, low - 0.16, x + CROSS, high + 0.16)
            if n_net in CLOCK_N:
                for y in (CLOCK_N[n_net], CLOCK_P[n_net]):
                    via(cv, 1, x, y)
                    points.setdefault((n_net, y), []).append(x)
        else:
            span = channel_metal((kind, n_net, p_net, None))
            if span is not None:
                cv.box("met1", x - CROSS, span[0] - 0.16 if span[0] > N_TOP else N_TOP - 0.16,
                       x + CROSS, span[1] + 0.16 if span[1] < P_BOTTOM else P_BOTTOM + 0.16)
        if signal(p_net) and p_net != n_net and TRACK_Y.get(p_net, 0) > p_y1 - 0.16:
            cv.box("met1", x - STRIP, p_y1 - 0.1, x + STRIP, TRACK_Y[p_net] + 0.16)
        for net in {n_net, p_net}:
            if net in TRACK_Y:
                via(cv, 1, x, TRACK_Y[net])
                points.setdefault((net, TRACK_Y[net]), []).append(x)

    # gates: a shared gate's contact in the channel, beside the gate on the side with no strip there;
    # two fingers of one net are joined by a poly bar under the strip between them. A level's gate
    # runs up past the p diffusion to its landing, on a column with no metal above.
    gates = [(index, item, x) for index, (item, x) in enumerate(zip(items, centres)) if item[0] == "gate"]
    done = set()
    for index, (_, n_net, p_net, _), x in gates:
        if n_net == HOLD:
            for y0, y1 in ((n_y0, N_TOP), (P_BOTTOM, p_y1)):
                cv.box("poly", x - length / 2, y0 - 0.13, x + length / 2, y1 + 0.13)
            points[(HOLD, "gate")] = (x, n_y0, p_y1)
            continue
        if index in done:
            continue
        twin = [other for other in gates if other[0] != index and other[1][1:3] == (n_net, p_net)]
        done.update(other_index for other_index, _, _ in twin)
        xs = [x] + [other_x for _, _, other_x in twin]
        if n_net == p_net and n_net in LEVELS:
            y = LEVELS[n_net][1]
            for each in xs:
                cv.box("poly", each - length / 2, n_y0 - 0.13, each + length / 2, y)
            first, last = min(xs), max(xs)
            columns = [(item, cx) for item, cx in zip(items, centres) if item[0] == "contact"]
            inside = [cx for item, cx in columns if first < cx < last and not blocks(metal_above(item, p_y1), y)]
            if inside:
                xc = inside[len(inside) // 2]
            else:
                left = [item for item, cx in columns if cx < first]
                right = [item for item, cx in columns if cx > last]
                if right and not blocks(metal_above(right[0], p_y1), y):
                    xc = last + OFFSET
                elif left and not blocks(metal_above(left[-1], p_y1), y):
                    xc = first - OFFSET
                else:
                    raise ValueError(f"no room for the landing of {n_net}")
            cv.box("poly", min(first - length / 2, xc - PAD), y - PAD, max(last + length / 2, xc + PAD), y + PAD)
            landing(cv, n_net, xc, y)
            points.setdefault((n_net, "level"), []).append(xc)
            continue
        if n_net == p_net:
            cv.box("poly", x - length / 2, n_y0 - 0.13, x + length / 2, p_y1 + 0.13)
            y = TRACK_Y[n_net]
            left, right = (blocks(channel_metal(items[index + step]), y) for step in (-1, 1))
            if left and right:
                raise ValueError(f"no room for the contact of gate {n_net}")
            side = 1 if left else -1
            xc = x + side * OFFSET
            pad(cv, xc, y)
            points.setdefault((n_net, y), []).append(xc)
            for other_index, _, other_x in twin:
                cv.box("poly", other_x - length / 2, n_y0 - 0.13, other_x + length / 2, p_y1 + 0.13)
                cv.box("poly", min(xc, other_x) - PAD, y - PAD, max(xc, other_x) + PAD, y + PAD)
            continue

        # clocked: the n gate's contact below its diffusion, the p gate's above
        xc = (min(xs) + max(xs)) / 2
        for net, y, y_edge in ((n_net, CLOCK_N[n_net], N_TOP + 0.13), (p_net, CLOCK_P[p_net], P_BOTTOM - 0.13)):
            for each in xs:
                cv.box("poly", each - length / 2, y, each + length / 2, y_edge)
            cv.box("poly", min(xs) - length / 2, y - PAD, max(xs) + length / 2, y + PAD)
            pad(cv, xc, y)
            points.setdefault((net, y), []).append(xc)

    found = {}
    for (kind, n_net, p_net, _), x in zip(items, centres):
        key = n_net if n_net == p_net else f"{n_net}/{p_net}"
        found.setdefault(key, []).append(x)
    return found, x1


def mirror(cv):
    flip = kdb.Trans(kdb.Trans.M0)
    for index in cv.layout.layer_indexes():
        shapes = cv.cell.shapes(index)
        copy = kdb.Shapes()
        copy.insert(shapes)
        shapes.insert(copy, flip)


class Row:
    """Draws in the upper row's coordinates, into the lower row when flipped."""

    def __init__(self, cv, sign):
        self.cv, self.sign = cv, sign

    def box(self, name, x0, y0, x1, y1):
        return self.cv.box(name, x0, self.sign * y0, x1, self.sign * y1)


def hold_gates(cv, points, hold):
    x, n_y0, p_y1 = hold
    xc, yc = x - OFFSET, CHANNEL[0]

    # upper row: the nfet's gate up to a contact in the channel and on to pd's met3
    upper = Row(cv, 1)
    upper.box("poly", x - LENGTH / 2, N_TOP, x + LENGTH / 2, yc)
    pad(upper, xc, yc)
    via(upper, 2, xc, yc)
    upper.box("met3", xc - 0.15, yc, xc + 0.15, LEVELS["pd"][1])
    tie(upper, x, xc, p_y1, p_y1 + TIE_OFFSET)

    # lower row: the pfet's gate down to the same place and on to bpdb, taken from the end of the pdb level
    lower = Row(cv, -1)
    lower.box("poly", x - LENGTH / 2, yc, x + LENGTH / 2, P_BOTTOM)
    pad(lower, xc, yc)
    via(lower, 2, xc, yc)
    lower.box("met3", xc - 0.15, yc, xc + 0.15, BPDB_Y + 0.15)
    x_level = max(points[("qpdb", "level")]) + 0.4
    lower.box("met2", x_level - 0.5, BPDB_Y, x_level + 0.185, LEVELS["qpdb"][1])
    via(lower, 2, x_level, BPDB_Y)
    lower.box("met3", x_level - 0.165, BPDB_Y - 0.15, xc + 0.15, BPDB_Y + 0.15)
    tie(lower, x, xc, n_y0, n_y0 - TIE_OFFSET)


def tie(cv, x, xc, edge, y):
    """A gate tied to the rail strip of the contact beside it."""
    cv.box("poly", x - LENGTH / 2, edge, x + LENGTH / 2, y)
    cv.box("poly", xc - PAD, y - PAD, x + LENGTH / 2, y + PAD)
    poly_contact(cv, xc, y)
    cv.box("npc", xc - 0.185, y - 0.185, xc + 0.185, y + 0.185)


def track(cv, layer, x0, x1, y):
    cv.box(layer, min(x0, x1) - 0.16, y - TRACK, max(x0, x1) + 0.16, y + TRACK)


def build(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cv = Canvas("retimer")

    # upper row
    points, found, bounds = {}, {}, {}
    x = LEFT
    for index, (name, n_width, p_width, text) in enumerate(STAGES):
        x = max(x, FIXED.get(name, x))
        found[name], end = stage(cv, x, n_width, p_width, parse(text), points, GATE_LENGTH.get(name, LENGTH))
        bounds[name] = (x, end)
        if name in LVT:
            cv.box("lvtn", x - 0.18, N_TOP - n_width - 0.18, end + 0.18, P_BOTTOM + p_width + 0.18)
        x = end + (CLOSE_GAP if name in CLOSE else STAGE_GAP)
        following = STAGES[index + 1][0] if index + 1 < len(STAGES) else None
        if following in FIXED and x > FIXED[following]:
            raise ValueError(f"{following} no longer fits before its fixed place")
        if name == "slave_cross":
            slave_links = [end + offset for offset in SLAVE_LINKS]
    rst_x, pd_x = end + 0.5, end + 1.1
    vdd_x = pd_x + 0.8
    right = vdd_x + 0.6
    first, last = bounds[STAGES[0][0]][0], bounds[STAGES[-1][0]][1]

    # channel, clock and level tracks; q runs out to the cell's edge, rst and pd on to the links that
    # join the two rows' copies
    points[("q", TRACK_Y["q"])] += [0.16]
    for net in ("bs1", "qs1"):
        points[(net, TRACK_Y[net])] += slave_links
    points[("rst", "level")] += [rst_x]
    points[("pd", "level")] += [pd_x]
    hold = points.pop((HOLD, "gate"))
    for (net, y), xs in points.items():
        if y == "footer":
            cv.box("met1", min(xs) - STRIP, FOOTER_BAR - 0.09, max(xs) + STRIP, FOOTER_BAR + 0.09)
        elif y == "level":
            layer, y = LEVELS[net]
            half = 0.15 if layer == "met3" else TRACK
            cv.box(layer, min(xs) - 0.16, y - half, max(xs) + 0.16, y + half)
        else:
            track(cv, "met2", min(xs), max(xs), y)

    # buffer outputs and input down to the axis, where the lower row's halves join them; rst and pd too
    c1_pad = points[("clkin", TRACK_Y["clkin"])][0]
    ck1_x = found["c1"]["ck1"][0]
    clk_x, clkn_x = found["c2"]["clk"][0], found["c3"]["clkn"][0]
    cv.box("met2", c1_pad - TRACK, 0, c1_pad + TRACK, TRACK_Y["clkin"])
    cv.box("met2", ck1_x - 0.08, 0, ck1_x + 0.08, TRACK_Y["ck1"])
    cv.box("met2", clk_x - 0.16, 0, clk_x + 0.16, CLOCK_N["clk"])
    cv.box("met2", clkn_x - 0.16, 0, clkn_x + 0.16, CLOCK_N["clkn"])
    cv.box("met2", rst_x - TRACK, 0, rst_x + TRACK, LEVELS["rst"][1])
    via(cv, 2, pd_x, LEVELS["pd"][1])
    cv.box("met2", pd_x - TRACK, 0, pd_x + TRACK, LEVELS["pd"][1])

    # implants, contact cuts in the poly, n well and its tap under the vdd rail
    n_bottom = min(N_TOP - n_width for _, n_width, _, _ in STAGES)
    p_top = max(P_BOTTOM + p_width for _, _, p_width, _ in STAGES)
    cv.box("nsdm", first - 0.125, n_bottom - 0.125, last + 0.125, N_TOP + 0.125)
    cv.box("psdm", first - 0.125, P_BOTTOM - 0.125, last + 0.125, p_top + 0.125)
    cv.box("npc", first - 0.3, N_TOP + 0.25, last + 0.3, P_BOTTOM - 0.25)
    # npc over the clocked gates' contacts, at the levels each stage uses, clear of a wide diffusion's contacts
    for name, _, _, text in STAGES:
        clocked = [(n_net, p_net) for kind, n_net, p_net, _ in parse(text) if kind == "gate" and n_net != p_net]
        if name not in bounds or not clocked or clocked[0][0] == HOLD:
            continue
        x0, x1 = bounds[name][0] - 0.3, bounds[name][1] + 0.3
        for levels in ([CLOCK_N[n] for n, _ in clocked], [CLOCK_P[p] for _, p in clocked]):
            cv.box("npc", x0, min(levels) - 0.2, x1, max(levels) + 0.2)
    tap_strip(cv, "n", 0.3, N_TAP[0], right - 0.3, N_TAP[1])
    cv.box("met1", 0, VDD_RAIL[0], right, VDD_RAIL[1])
    cv.cuts("mcon", 0.5, N_TAP[0] + 0.06, right - 0.5, N_TAP[1] - 0.06, 0.17, 0.19)
    cv.box("nwell", 0, P_BOTTOM - 0.4, right, N_TAP[1] + 0.3)

    # vdd strap from rail to rail past the drivers
    vdd_y = sum(VDD_RAIL) / 2
    via(cv, 1, vdd_x, vdd_y)
    via(cv, 2, vdd_x, vdd_y)
    cv.box("met3", vdd_x - 0.25, 0, vdd_x + 0.25, vdd_y + 0.25)

    mirror(cv)
    hold_gates(cv, points, hold)

    # vss rail on the axis, over the substrate tap
    tap_strip(cv, "p", 0.3, -TAP, right - 0.3, TAP)
    cv.box("met1", 0, -RAIL, right, RAIL)
    cv.cuts("mcon", 0.5, -0.2, right - 0.5, 0.2, 0.17, 0.19)

    # the complement stages' gates: on qm1 in the upper row, by a riser to its track; in the lower row on a link
    # up to the upper row's qmb. The master inverters' gates: in the lower row on a link up to the upper row's
    # qmb, in the upper row on a link down to the lower row's complement output, qmc; each output's track runs
    # over its row's p diffusions to the middle of the inverters
    x_in = points[("qmi", TRACK_Y["qmi"])][0]
    cv.box("met2", x_in - TRACK, TRACK_Y["qmi"], x_in + TRACK, TRACK_Y["qm1"])
    middle = sum(found["master_inverter"]["qm2"]) / 2
    x_link, x_qmc = middle - LINK_PITCH / 2, middle + LINK_PITCH / 2
    x_out = found["complement"]["qmb"][0]
    track(cv, "met2", min(x_in, x_out), x_link, TRACK_Y["qmb"])
    cv.box("met2", x_in - 0.185, TRACK_Y["qmb"] - 0.14, x_out + 0.16, TRACK_Y["qmb"] + 0.14)   # no notch between vias
    track(cv, "met2", x_out, x_qmc, -TRACK_Y["qmb"])
    inverter_gate = points[("qmc", TRACK_Y["qmc"])]
    track(cv, "met2", min(inverter_gate), x_link, -TRACK_Y["qmc"])
    track(cv, "met2", min(inverter_gate), x_qmc, TRACK_Y["qmc"])
    for x_riser, low, high in ((x_in, -TRACK_Y["qmi"], TRACK_Y["qmb"]), (x_link, -TRACK_Y["qmc"], TRACK_Y["qmb"]),
                               (x_qmc, -TRACK_Y["qmb"], TRACK_Y["qmc"])):
        via(cv, 2, x_riser, low)
        via(cv, 2, x_riser, high)
        cv.box("met3", x_riser - 0.15, low, x_riser + 0.15, high)

    # cross-coupled slave nodes: each row's own node down to the other row's copy, both links the same length
    for x_link, upper, lower in ((slave_links[0], TRACK_Y["bs1"], -TRACK_Y["qs1"]),
                                 (slave_links[1], TRACK_Y["qs1"], -TRACK_Y["bs1"])):
        via(cv, 2, x_link, upper)
        via(cv, 2, x_link, lower)
        cv.box("met3", x_link - 0.15, lower, x_link + 0.15, upper)

    # clock in and out at the comparator's side
    cv.box("met2", 0, -TRACK, c1_pad + TRACK, TRACK)
    cv.box("met3", 0, -0.15, clk_x, 0.15)
    via(cv, 2, clk_x, 0)

    # ports; the lower row's nand and nor drive the dac's outp switches
    dnp_x, dnn_x = found["nand"]["dnp"][0], found["nor"]["dnn"][0]
    dout_x = found["output"]["dout"][0]
    pd_start, rst_start = min(points[("pd", "level")]), min(points[("rst", "level")])
    ports = [("clkin", 0.15, 0, "met2", TRACK), ("clk", 0.15, 0, "met3", 0.15),
             ("q", 0.15, TRACK_Y["q"], "met2", TRACK), ("qb", 0.15, -TRACK_Y["q"], "met2", TRACK),
             ("dnp", dnp_x, TRACK_Y["dnp"], "met2", TRACK), ("dpp", dnp_x, -TRACK_Y["dnp"], "met2", TRACK),
             ("dnn", dnn_x, TRACK_Y["dnn"], "met2", TRACK), ("dpn", dnn_x, -TRACK_Y["dnn"], "met2", TRACK),
             ("dout", dout_x, TRACK_Y["dout"], "met2", TRACK),
             ("pd", pd_start, LEVELS["pd"][1], "met3", 0.15), ("rst", rst_start, LEVELS["rst"][1], "met2", TRACK),
             ("vss", right / 2, 0, "met1", RAIL),
             ("vdd", right / 2, vdd_y, "met1", 0.3), ("vdd", right / 2, -vdd_y, "met1", 0.3)]
    for net, x, y, layer, half in ports:
        cv.label(layer, net, x, y, x - 0.15, y - half, x + 0.15, y + half)

    cv.write(path)
    return cv


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/retimer.gds")
