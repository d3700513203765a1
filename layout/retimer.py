import os
import sys

from primitives import CONTACT, INNER, Canvas, diff_contacts, kdb, poly_contact, tap_strip, via

# The upper row holds half of the clock buffer and the flip-flop on q; the lower row is drawn as its
# mirror image about the vss rail, so qs1 and bs1, d and db carry the same wiring. In the upper row
# bs1 and db name the lower row's nodes, which the cross-coupled inverters take as gates.
# A stage is an n and a p diffusion on one set of columns: contacts by net, [gate] or [n gate/p gate].
# "rail" is vss below and vdd above, and "<rail" or "rail>" is a rail contact lengthened on that side.
STAGES = [
    ("c1", 0.75, 1.5, "rail [clkin] ck1 [clkin] rail"),
    ("c2", 1.125, 2.25, "rail [ck1] clk [ck1] rail [ck1] clk [ck1] rail"),
    ("c3", 1, 2, "rail [clk] clkn [clk] rail"),
    ("master", 0.42, 0.42, "q [clk/clkn] qm1 [qm2] [clkn/clk] <rail"),
    ("master_inverter", 0.75, 2.25, "rail [qm1] qm2 [qm1] rail [qm1] qm2 [qm1] rail"),
    ("slave_gate", 0.75, 1.5, "qm2 [clkn/clk] qs1 [clkn/clk] qm2 [clkn/clk] qs1 [clkn/clk] qm2"),
    ("slave_hold", 0.42, 0.42, "qs2 [qs1] rail> [clk/clkn] [qs2] qs1"),
    ("slave_cross", 0.42, 0.84, "qs1 [bs1] rail"),
    ("output", 0.84, 1.68, "rail [qs1] dout"),
    ("driver", 1.0, 3.75, "rail [qs1] d [qs1] rail"),
    ("driver_cross", 0.5, 1.2, "d [db] rail"),
]
LENGTH = 0.15
WIDEN = 0.25            # keeps a rail strip clear of the outward contact of the clocked gate beside it
OFFSET = 0.2            # a channel contact stands beside its gate, clear of the next column's strip
STAGE_GAP = 0.4
LEFT = 1.5              # room for the power-down gate in front of the buffer
SLAVE_LINKS = (0.5, 1.5)
DAC_LINKS = (0.5, 2.0)  # the vdd strap runs between them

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

# met2 tracks: nets with a gate contact on the channel's two levels, the others over the diffusions,
# so the strips across the channel stay short; the clock nets have their own tracks outside the rows
TRACK_Y = {"clkin": CHANNEL[0], "clk": CHANNEL[0], "qm2": CHANNEL[0], "qs2": CHANNEL[0], "bs1": CHANNEL[0],
           "db": CHANNEL[0], "ck1": CHANNEL[1], "qm1": CHANNEL[1], "qs1": CHANNEL[1],
           "d": N_TOP - 0.25, "q": P_BOTTOM + 0.21, "dout": P_BOTTOM + 0.6}
PAD = 0.165
STRIP = 0.13            # rail strips
CROSS = 0.08            # strips across the channel, narrow to keep neighbouring columns from coupling
TRACK = 0.1


def parse(text):
    items = []
    for token in text.split():
        if token.startswith("["):
            nets = token.strip("[]").split("/")
            items.append(("gate", nets[0], nets[-1]))
        else:
            side = "left" if token.startswith("<") else "right" if token.endswith(">") else None
            items.append(("contact", token.strip("<>"), side))
    return items


def diffusion(cv, x0, y0, y1, items):
    """One diffusion of contacts and gates; returns each item's centre and the right edge."""
    x, centres, previous = x0, [], None
    for kind, net, extra in items:
        if kind == "contact":
            left = WIDEN if extra == "left" else 0.0
            centres.append(x + left + CONTACT / 2)
            diff_contacts(cv, centres[-1], y0, y1)
            x += CONTACT + (WIDEN if extra else 0.0)
        else:
            if previous == "gate":
                x += INNER
            centres.append(x + LENGTH / 2)
            x += LENGTH
        previous = kind
    cv.box("diff", x0, y0, x, y1)
    return centres, x


def crosses(item):
    return item[0] == "contact" and item[1] != "rail"


def pad(cv, x, y):
    cv.box("poly", x - PAD, y - PAD, x + PAD, y + PAD)
    poly_contact(cv, x, y)
    via(cv, 1, x, y)


def stage(cv, x0, n_width, p_width, items, points):
    n_y0, p_y1 = N_TOP - n_width, P_BOTTOM + p_width
    centres, x1 = diffusion(cv, x0, n_y0, N_TOP, items)
    diffusion(cv, x0, P_BOTTOM, p_y1, items)

    # contacts: rails outward, every other net across the channel, the clock nets on to their tracks
    for (kind, net, _), x in zip(items, centres):
        if kind != "contact":
            continue
        if net == "rail":
            cv.box("met1", x - STRIP, RAIL - 0.1, x + STRIP, n_y0)
            cv.box("met1", x - STRIP, p_y1, x + STRIP, VDD_RAIL[0] + 0.1)
            continue
        low, high = CLOCK_N.get(net, N_TOP), CLOCK_P.get(net, P_BOTTOM)
        cv.box("met1", x - CROSS, low - 0.16, x + CROSS, high + 0.16)
        if net in TRACK_Y:
            via(cv, 1, x, TRACK_Y[net])
            points.setdefault((net, TRACK_Y[net]), []).append(x)
        if net in CLOCK_N:
            for y in (CLOCK_N[net], CLOCK_P[net]):
                via(cv, 1, x, y)
                points.setdefault((net, y), []).append(x)

    # gates: a shared gate's contact in the channel, beside the gate on the side with no strip there;
    # two fingers of one net are joined by a poly bar under the strip between them
    gates = [(index, item, x) for index, (item, x) in enumerate(zip(items, centres)) if item[0] == "gate"]
    done = set()
    for index, (_, n_net, p_net), x in gates:
        if index in done:
            continue
        twin = [other for other in gates if other[0] != index and other[1][1:] == (n_net, p_net)]
        if n_net == p_net:
            cv.box("poly", x - LENGTH / 2, n_y0 - 0.13, x + LENGTH / 2, p_y1 + 0.13)
            y = TRACK_Y[n_net]
            left, right = (crosses(items[index + step]) for step in (-1, 1))
            if left and right:
                raise ValueError(f"no room for the contact of gate {n_net}")
            side = 1 if left else -1
            xc = x + side * OFFSET
            pad(cv, xc, y)
            points.setdefault((n_net, y), []).append(xc)
            for other_index, _, other_x in twin:
                cv.box("poly", other_x - LENGTH / 2, n_y0 - 0.13, other_x + LENGTH / 2, p_y1 + 0.13)
                cv.box("poly", min(xc, other_x) - PAD, y - PAD, max(xc, other_x) + PAD, y + PAD)
                done.add(other_index)
            continue

        # clocked: the n gate's contact below its diffusion, the p gate's above
        xs = [x] + [other_x for _, _, other_x in twin]
        xc = (min(xs) + max(xs)) / 2
        for net, y, y_edge in ((n_net, CLOCK_N[n_net], N_TOP + 0.13), (p_net, CLOCK_P[p_net], P_BOTTOM - 0.13)):
            for each in xs:
                cv.box("poly", each - LENGTH / 2, y, each + LENGTH / 2, y_edge)
            cv.box("poly", min(xs) - LENGTH / 2, y - PAD, max(xs) + LENGTH / 2, y + PAD)
            pad(cv, xc, y)
            points.setdefault((net, y), []).append(xc)
        done.update(other_index for other_index, _, _ in twin)

    found = {}
    for (kind, net, _), x in zip(items, centres):
        found.setdefault(net, []).append(x)
    return found, x1


def mirror(cv):
    flip = kdb.Trans(kdb.Trans.M0)
    for index in cv.layout.layer_indexes():
        shapes = cv.cell.shapes(index)
        copy = kdb.Shapes()
        copy.insert(shapes)
        shapes.insert(copy, flip)


def track(cv, layer, x0, x1, y):
    cv.box(layer, min(x0, x1) - 0.16, y - TRACK, max(x0, x1) + 0.16, y + TRACK)


def build(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cv = Canvas("retimer")

    # upper row
    points, found, bounds = {}, {}, {}
    x = LEFT
    for name, n_width, p_width, text in STAGES:
        found[name], end = stage(cv, x, n_width, p_width, parse(text), points)
        bounds[name] = (x, end)
        x = end + STAGE_GAP
        if name == "slave_cross":
            slave_links = [end + offset for offset in SLAVE_LINKS]
    dac_links = [end + offset for offset in DAC_LINKS]
    vdd_x = sum(dac_links) / 2
    right = dac_links[-1] + 0.8
    first, last = bounds["c1"][0], bounds["driver_cross"][1]

    # channel and clock tracks, met2; the ports run out to the cell's edges
    for net, ends in (("q", [0.16]), ("d", [right - 0.16]), ("dout", [right - 0.16]),
                      ("bs1", slave_links), ("qs1", slave_links), ("db", dac_links)):
        points[(net, TRACK_Y[net])] += ends
    for (net, y), xs in points.items():
        track(cv, "met2", min(xs), max(xs), y)

    # buffer outputs and input down to the axis, where the lower row's halves join them
    c1_pad = points[("clkin", TRACK_Y["clkin"])][0]
    ck1_x = found["c1"]["ck1"][0]
    clk_x, clkn_x = found["c2"]["clk"][0], found["c3"]["clkn"][0]
    cv.box("met2", c1_pad - TRACK, 0, c1_pad + TRACK, TRACK_Y["clkin"])
    cv.box("met2", ck1_x - 0.08, 0, ck1_x + 0.08, TRACK_Y["ck1"])
    cv.box("met2", clk_x - 0.16, 0, clk_x + 0.16, CLOCK_N["clk"])
    cv.box("met2", clkn_x - 0.16, 0, clkn_x + 0.16, CLOCK_N["clkn"])

    # implants, contact cuts in the poly, n well and its tap under the vdd rail
    n_bottom = min(N_TOP - n_width for _, n_width, _, _ in STAGES)
    p_top = max(P_BOTTOM + p_width for _, _, p_width, _ in STAGES)
    cv.box("nsdm", first - 0.125, n_bottom - 0.125, last + 0.125, N_TOP + 0.125)
    cv.box("psdm", first - 0.125, P_BOTTOM - 0.125, last + 0.125, p_top + 0.125)
    cv.box("npc", first - 0.3, N_TOP + 0.25, last + 0.3, P_BOTTOM - 0.25)
    for name in ("master", "slave_gate", "slave_hold"):
        x0, x1 = bounds[name][0] - 0.3, bounds[name][1] + 0.3
        for levels in (CLOCK_N, CLOCK_P):
            cv.box("npc", x0, min(levels.values()) - 0.2, x1, max(levels.values()) + 0.2)
    tap_strip(cv, "n", 0.3, N_TAP[0], right - 0.3, N_TAP[1])
    cv.box("met1", 0, VDD_RAIL[0], right, VDD_RAIL[1])
    cv.cuts("mcon", 0.5, N_TAP[0] + 0.06, right - 0.5, N_TAP[1] - 0.06, 0.17, 0.19)
    cv.box("nwell", 0, P_BOTTOM - 0.4, right, N_TAP[1] + 0.3)

    # vdd strap from rail to rail at the driver end
    vdd_y = sum(VDD_RAIL) / 2
    via(cv, 1, vdd_x, vdd_y)
    via(cv, 2, vdd_x, vdd_y)
    cv.box("met3", vdd_x - 0.25, 0, vdd_x + 0.25, vdd_y + 0.25)

    mirror(cv)

    # vss rail on the axis, over the substrate tap
    tap_strip(cv, "p", 0.3, -TAP, right - 0.3, TAP)
    cv.box("met1", 0, -RAIL, right, RAIL)
    cv.cuts("mcon", 0.5, -0.2, right - 0.5, 0.2, 0.17, 0.19)

    # cross-coupled nets: each row's own node down to the other row's copy, both links the same length
    for (x_one, net_one, x_other, net_other) in ((slave_links[0], "bs1", slave_links[1], "qs1"),
                                                 (dac_links[0], "db", dac_links[1], "d")):
        for x_link, upper, lower in ((x_one, TRACK_Y[net_one], -TRACK_Y[net_other]),
                                     (x_other, TRACK_Y[net_other], -TRACK_Y[net_one])):
            via(cv, 2, x_link, upper)
            via(cv, 2, x_link, lower)
            cv.box("met3", x_link - 0.15, lower, x_link + 0.15, upper)

    # clock in and out at the comparator's side
    cv.box("met2", 0, -TRACK, c1_pad + TRACK, TRACK)
    cv.box("met3", 0, -0.15, clk_x, 0.15)
    via(cv, 2, clk_x, 0)

    # ports
    ports = [("clkin", 0.15, 0, "met2", TRACK), ("clk", 0.15, 0, "met3", 0.15),
             ("q", 0.15, TRACK_Y["q"], "met2", TRACK), ("qb", 0.15, -TRACK_Y["q"], "met2", TRACK),
             ("d", right - 0.15, TRACK_Y["d"], "met2", TRACK), ("db", right - 0.15, -TRACK_Y["d"], "met2", TRACK),
             ("dout", right - 0.15, TRACK_Y["dout"], "met2", TRACK), ("vss", right / 2, 0, "met1", RAIL),
             ("vdd", right / 2, vdd_y, "met1", 0.3), ("vdd", right / 2, -vdd_y, "met1", 0.3)]
    for net, x, y, layer, half in ports:
        cv.label(layer, net, x, y, x - 0.15, y - half, x + 0.15, y + half)

    cv.write(path)
    return cv


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/retimer.gds")
