import os
import sys

from primitives import RING, Canvas, mos_row, poly_contact, row_length, strap, tap_ring, via

P_WIDTH, P_LENGTH = 7.0, 0.35           # two fingers on one drain make each 14 um switch
N_WIDTH, N_LENGTH = 2.5, 0.15
CLEAR = 0.6                             # devices to tap ring
WELL = 0.18                             # nwell past its tap ring
WELL_TO_TAP = 0.6                       # nwell to the substrate ring
PAIR_GAP = 0.4                          # between the two nfet diffusions
PAD = 0.165                             # half a poly contact's landing


def pfet(cv, x0, y_mid):
    """A two-finger pfet in its own n-tap ring, with its gate contact at the middle of the strap."""
    length = row_length([1, 1], P_LENGTH)
    y0 = y_mid - P_WIDTH / 2
    xd = x0 + RING + CLEAR
    contacts, spans, strap_yc, strap_y = mos_row(cv, xd, y0, P_WIDTH, P_LENGTH, [1, 1], "top")
    strap(cv, spans[0][0], spans[1][1], strap_y, [contacts[1]])
    cv.box("npc", contacts[1] - 0.185, strap_yc - 0.185, contacts[1] + 0.185, strap_yc + 0.185)
    cv.box("psdm", xd - 0.125, y0 - 0.125, xd + length + 0.125, y0 + P_WIDTH + 0.125)
    cv.box("lvtn", xd - 0.18, y0 - 0.18, xd + length + 0.18, y0 + P_WIDTH + 0.18)
    ring = (x0, y0 - CLEAR - RING, xd + length + CLEAR + RING, strap_y[1] + 0.4 + RING)
    tap_ring(cv, "n", *ring)
    cv.box("nwell", ring[0] - WELL, ring[1] - WELL, ring[2] + WELL, ring[3] + WELL)
    return {"contacts": contacts, "gate": (contacts[1], strap_yc), "ring": ring}


def nfet(cv, x0, y_mid):
    """One nfet with its gate landing above the diffusion."""
    y0 = y_mid - N_WIDTH / 2
    contacts, spans, strap_yc, strap_y = mos_row(cv, x0, y0, N_WIDTH, N_LENGTH, [1], "top")
    xc = (spans[0][0] + spans[0][1]) / 2
    cv.box("poly", xc - PAD, strap_y[0], xc + PAD, strap_y[1])
    poly_contact(cv, xc, strap_yc)
    cv.box("npc", xc - 0.185, strap_yc - 0.185, xc + 0.185, strap_yc + 0.185)
    return {"contacts": contacts, "gate": (xc, strap_yc), "top": strap_y[1],
            "right": x0 + row_length([1], N_LENGTH)}


def build(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cv = Canvas("dac")
    y_mid = 0.0

    # xpp, the nfet pair, xnp: one row, mirrored about the middle
    left = pfet(cv, 0.0, y_mid)
    ring_x0 = left["ring"][2] + WELL + WELL_TO_TAP
    x_pn = ring_x0 + RING + CLEAR
    pn = nfet(cv, x_pn, y_mid)
    nn = nfet(cv, pn["right"] + PAIR_GAP, y_mid)
    ring_x1 = nn["right"] + CLEAR + RING
    n_y0 = y_mid - N_WIDTH / 2
    ring = (ring_x0, n_y0 - CLEAR - RING, ring_x1, pn["top"] + 0.4 + RING)
    tap_ring(cv, "p", *ring)
    cv.box("nsdm", x_pn - 0.125, n_y0 - 0.125, nn["right"] + 0.125, n_y0 + N_WIDTH + 0.125)
    cv.box("lvtn", x_pn - 0.18, n_y0 - 0.18, nn["right"] + 0.18, n_y0 + N_WIDTH + 0.18)
    right = pfet(cv, ring_x1 + WELL_TO_TAP + WELL, y_mid)

    # outputs, met2 at one height: xpp's drain to xpn's, xnn's to xnp's
    y_out = y_mid + 0.5
    for one, other in ((left["contacts"][1], pn["contacts"][0]), (nn["contacts"][1], right["contacts"][1])):
        via(cv, 1, one, y_out)
        via(cv, 1, other, y_out)
        cv.box("met2", one - 0.16, y_out - 0.15, other + 0.16, y_out + 0.15)

    # vrefn: the pair's sources joined across the gap
    vrefn_x = (pn["contacts"][1], nn["contacts"][0])
    cv.box("met1", vrefn_x[0] - 0.13, y_mid - 0.6, vrefn_x[1] + 0.13, y_mid - 0.3)

    # vrefp over the rows, above the nfet ring
    y_ref = y_mid + 2.9
    sources = [left["contacts"][0], left["contacts"][2], right["contacts"][0], right["contacts"][2]]
    for x in sources:
        via(cv, 1, x, y_ref)
    cv.box("met2", sources[0] - 0.16, y_ref - 0.15, sources[-1] + 0.16, y_ref + 0.15)

    # each switch's gate up to its own met2 landing above the rings
    y_gate = left["ring"][3] + WELL + 0.5
    gates = {"dpp": left["gate"], "dpn": pn["gate"], "dnn": nn["gate"], "dnp": right["gate"]}
    for x, y in gates.values():
        cv.box("met1", x - 0.13, y, x + 0.13, y_gate)
        via(cv, 1, x, y_gate)
        cv.box("met2", x - 0.2, y_gate - 0.15, x + 0.2, y_gate + 0.15)

    # rails: vdd along the well rings' bottoms, vss on the substrate ring's bottom
    y_vdd = left["ring"][1]
    cv.box("met1", left["ring"][0], y_vdd, right["ring"][2], y_vdd + RING + 0.3)
    for each in (left, right):
        x0, _, x1, _ = each["ring"]
        cv.cuts("mcon", x0 + 0.4, y_vdd + 0.06, x1 - 0.4, y_vdd + RING - 0.06, 0.17, 0.19)
    y_vss = ring[1]
    cv.box("met1", ring_x0, y_vss, ring_x1, y_vss + RING)
    cv.cuts("mcon", ring_x0 + 0.4, y_vss + 0.06, ring_x1 - 0.4, y_vss + RING - 0.06, 0.17, 0.19)

    # ports
    for net, (x, _) in gates.items():
        cv.label("met2", net, x, y_gate, x - 0.2, y_gate - 0.15, x + 0.2, y_gate + 0.15)
    for net, x0, x1, y in (("outp", left["contacts"][1], pn["contacts"][0], y_out),
                           ("outn", nn["contacts"][1], right["contacts"][1], y_out),
                           ("vrefp", sources[0], sources[-1], y_ref)):
        xc = (x0 + x1) / 2
        cv.label("met2", net, xc, y, xc - 0.2, y - 0.15, xc + 0.2, y + 0.15)
    xc = sum(vrefn_x) / 2
    cv.label("met1", "vrefn", xc, y_mid - 0.45, xc - 0.1, y_mid - 0.6, xc + 0.1, y_mid - 0.3)
    xc = (left["ring"][0] + right["ring"][2]) / 2
    cv.label("met1", "vdd", xc, y_vdd + 0.3, xc - 0.5, y_vdd, xc + 0.5, y_vdd + RING + 0.3)
    xc = (ring_x0 + ring_x1) / 2
    cv.label("met1", "vss", xc, y_vss + RING / 2, xc - 0.5, y_vss, xc + 0.5, y_vss + RING)

    cv.write(path)
    return cv


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dac.gds")
