import os
import sys

from primitives import (
    CONTACT, RING, STRAP, STRAP_GAP, Canvas, diff_contacts, mim_cap, mim_pair,
    kdb, mos_row, poly_contact, res_array, row_length, strap, tap_ring, via, via_stack,
)

# widths of one matrix device, one header or footer finger, the p-row buses above the row's
# bottom edge, and the sides of the sense and compensation capacitors (um)
SIZES = {
    "ota1": {"n": 7.0, "p": 15.0, "foot": 10.0, "head": 10.0,
             "p_buses": {"vtop": 2.5, "outn": 6.0, "outp": 8.0}, "sense": 4, "compensation": 28},
    "ota2": {"n": 3.5, "p": 7.0, "foot": 5.0, "head": 5.0,
             "p_buses": {"vtop": 1.0, "outn": 3.5, "outp": 5.5}, "sense": 3, "compensation": 20},
}

# matrix: four strings of four series devices per half, n and p rows
LENGTH = 0.35
STRINGS = "aabbbbaa"                     # common centroid in pairs, so both halves share every gradient
HALF_NET = {"a": "inp", "b": "inn"}
DRAIN_NET = {"a": "outn", "b": "outp"}
DUMMY_GAP = 0.075                        # poly to diffusion
CLEAR = 0.6                              # devices to tap ring
HEAD_REACH = 0.45                        # header gate contact beyond the header's outer diffusion edge
END_ROOM = 0.4                           # added at each row end, so that contact keeps li.3 to the ring


def matrix(cv, size, x_matrix, y_bottom):
    n_width, p_width, foot_width, head_width = (size[key] for key in ("n", "p", "foot", "head"))
    groups = [4] * len(STRINGS)
    length = row_length(groups, LENGTH)
    foot_groups, head_groups = [1, 1], [1, 1, 1, 1]
    foot_len = row_length(foot_groups, LENGTH)
    head_len = row_length(head_groups, LENGTH)
    side = 2 * DUMMY_GAP + LENGTH

    # header and footer split between the row ends, so both halves see the same source path
    left = x_matrix - side - head_len
    right = x_matrix + length + side + head_len
    ring_x0, ring_x1 = left - CLEAR - END_ROOM - RING, right + CLEAR + END_ROOM + RING

    # n block: matrix row and footers, tops aligned, straps above
    n_ring_y0 = y_bottom
    y_top_n = n_ring_y0 + RING + CLEAR + foot_width
    n_contacts, n_spans, n_strap_yc, n_strap = mos_row(
        cv, x_matrix, y_top_n - n_width, n_width, LENGTH, groups, "top")
    foot_left = x_matrix - side - foot_len
    foot_right = x_matrix + length + side
    fl_contacts, fl_spans, _, _ = mos_row(
        cv, foot_left, y_top_n - foot_width, foot_width, LENGTH, foot_groups, "top")
    fr_contacts, fr_spans, _, _ = mos_row(
        cv, foot_right, y_top_n - foot_width, foot_width, LENGTH, foot_groups, "top")
    n_ring_y1 = n_strap[1] + 0.4 + RING

    # each block in its own ring, so no device is far from its tap and substrate noise is collected
    tap_ring(cv, "p", ring_x0, n_ring_y0, ring_x1, n_ring_y1)

    # p block: matrix row and headers, bottoms aligned, straps below
    nwell_y0 = n_ring_y1 + 0.4
    p_ring_y0 = nwell_y0 + 0.18
    y_bottom_p = p_ring_y0 + RING + 0.4 + STRAP + STRAP_GAP
    p_contacts, p_spans, p_strap_yc, p_strap = mos_row(
        cv, x_matrix, y_bottom_p, p_width, LENGTH, groups, "bottom")
    head_left = x_matrix - side - head_len
    head_right = x_matrix + length + side
    hl_contacts, hl_spans, _, _ = mos_row(
        cv, head_left, y_bottom_p, head_width, LENGTH, head_groups, "bottom")
    hr_contacts, hr_spans, _, _ = mos_row(
        cv, head_right, y_bottom_p, head_width, LENGTH, head_groups, "bottom")
    p_ring_y1 = y_bottom_p + p_width + CLEAR + RING
    tap_ring(cv, "n", ring_x0, p_ring_y0, ring_x1, p_ring_y1)
    cv.box("nwell", ring_x0 - 0.18, nwell_y0, ring_x1 + 0.18, p_ring_y1 + 0.18)

    # implants and threshold adjust over each block
    n_dev = (left - 0.05, y_top_n - foot_width, right + 0.05, y_top_n)
    p_dev = (left - 0.05, y_bottom_p, right + 0.05, y_bottom_p + p_width)
    cv.box("nsdm", n_dev[0] - 0.125, n_dev[1] - 0.125, n_dev[2] + 0.125, n_dev[3] + 0.125)
    cv.box("psdm", p_dev[0] - 0.125, p_dev[1] - 0.125, p_dev[2] + 0.125, p_dev[3] + 0.125)
    for dev in (n_dev, p_dev):
        cv.box("lvtn", dev[0] - 0.18, dev[1] - 0.18, dev[2] + 0.18, dev[3] + 0.18)

    # dummy gates at the row ends, so the end strings etch like the inner ones; on field, so no device
    for x in (x_matrix - DUMMY_GAP - LENGTH, x_matrix + length + DUMMY_GAP):
        cv.box("poly", x, y_top_n - n_width - 0.13, x + LENGTH, y_top_n + 0.13)
        cv.box("poly", x, y_bottom_p - 0.13, x + LENGTH, y_bottom_p + p_width + 0.13)

    # gate straps, one per string in the matrix, one per header or footer
    npc_n = (n_strap_yc - 0.185, n_strap_yc + 0.185)
    npc_p = (p_strap_yc - 0.185, p_strap_yc + 0.185)
    cv.box("npc", left - 0.1, npc_n[0], right + 0.1, npc_n[1])
    cv.box("npc", left - HEAD_REACH - 0.2, npc_p[0], right + HEAD_REACH + 0.2, npc_p[1])
    centres = []
    for (x0, x1), (px0, px1) in zip(n_spans, p_spans):
        xc = (x0 + x1) / 2
        centres.append(xc)
        strap(cv, x0, x1, n_strap, [xc])
        strap(cv, px0, px1, p_strap, [xc])
    foot_centres = []
    for spans in (fl_spans, fr_spans):
        xc = (spans[0][0] + spans[-1][1]) / 2
        foot_centres.append(xc)
        strap(cv, spans[0][0], spans[-1][1], n_strap, [xc])

    # header gates contacted beyond the row ends, because a via between the straps and the p row
    # would land on a header source
    head_contacts = [head_left - HEAD_REACH, head_right + head_len + HEAD_REACH]
    strap(cv, head_contacts[0] - 0.165, hl_spans[-1][1], p_strap, [head_contacts[0]])
    strap(cv, hr_spans[0][0], head_contacts[1] + 0.165, p_strap, [head_contacts[1]])

    # gap buses between the blocks, met2
    bus = {}
    gap_y = [n_strap_yc + 0.5, n_strap_yc + 1.2, n_strap_yc + 1.9, n_strap_yc + 2.6]
    for net, yc in zip(("inp", "inn", "vctrl", "vhead"), gap_y):
        bus[net] = yc
        cv.box("met2", ring_x0, yc - 0.2, ring_x1, yc + 0.2)

    # string gates: one met1 stub joins the n and p straps and drops a via on its half's bus
    for xc, half in zip(centres, STRINGS):
        cv.box("met1", xc - 0.13, n_strap_yc, xc + 0.13, p_strap_yc)
        via(cv, 1, xc, bus[HALF_NET[half]])
    for xc in foot_centres:
        cv.box("met1", xc - 0.13, n_strap_yc, xc + 0.13, bus["vctrl"] + 0.16)
        via(cv, 1, xc, bus["vctrl"])
    for xc in head_contacts:
        cv.box("met1", xc - 0.13, p_strap_yc, xc + 0.13, bus["vhead"] + 0.16)
        via(cv, 1, xc, bus["vhead"])

    # row buses, met2: vbot over the n row, vtop and the outputs over the p row
    # both outputs run the full width, so their wiring capacitance is the same
    yn_mid = y_top_n - n_width / 2
    bus["vbot"] = yn_mid
    cv.box("met2", foot_left, yn_mid - 0.3, foot_right + foot_len, yn_mid + 0.3)
    for net, height in size["p_buses"].items():
        bus[net] = y_bottom_p + height
        cv.box("met2", head_left, bus[net] - 0.3, ring_x1, bus[net] + 0.3)

    # matrix contacts: vbot and vtop at every other column, outputs joined n to p in met1
    for k, (xn, xp) in enumerate(zip(n_contacts, p_contacts)):
        if k % 2 == 0:
            via(cv, 1, xn, bus["vbot"])
            via(cv, 1, xp, bus["vtop"])
        else:
            net = DRAIN_NET[STRINGS[k]]
            cv.box("met1", xn - 0.13, y_top_n - 0.5, xp + 0.13, y_bottom_p + 0.5)
            via(cv, 1, xp, bus[net])

    # footer and header: sources to the rails, drains to vbot and vtop
    rails = {"vss": (n_ring_y0, n_ring_y0 + RING + 0.3), "vdd": (p_ring_y1 - RING - 0.3, p_ring_y1)}
    cv.box("met1", ring_x0, rails["vss"][0], ring_x1, rails["vss"][1])
    cv.box("met1", ring_x0, rails["vdd"][0], ring_x1, rails["vdd"][1])
    cv.cuts("mcon", ring_x0 + 0.4, n_ring_y0 + 0.06, ring_x1 - 0.4, n_ring_y0 + RING - 0.06, 0.17, 0.19)
    cv.cuts("mcon", ring_x0 + 0.4, p_ring_y1 - RING + 0.06, ring_x1 - 0.4, p_ring_y1 - 0.06, 0.17, 0.19)
    for contacts in (fl_contacts, fr_contacts):
        for k, xc in enumerate(contacts):
            if k % 2 == 0:
                cv.box("met1", xc - 0.13, rails["vss"][0], xc + 0.13, y_top_n - foot_width)
            else:
                via(cv, 1, xc, bus["vbot"])
    for contacts in (hl_contacts, hr_contacts):
        for k, xc in enumerate(contacts):
            if k % 2 == 0:
                cv.box("met1", xc - 0.13, y_bottom_p + head_width, xc + 0.13, rails["vdd"][1])
            else:
                via(cv, 1, xc, bus["vtop"])

    return {"bus": bus, "rails": rails, "box": (ring_x0, n_ring_y0, ring_x1, p_ring_y1 + 0.18)}


# common-mode feedback: reference, sense, mirror and output inverters side by side in one
# orientation, so a gradient moves the pair's trip points alike and they still cancel
CMFB_ORDER = ("reference", "sense", "mirror", "output")
CMFB_N, CMFB_P, CMFB_L = 1.0, 2.0, 1.0
CMFB_PITCH = 2 * CONTACT + CMFB_L + 0.6


def cmfb(cv, x0, y0):
    n_y0 = y0 + RING + CLEAR
    n_y1 = n_y0 + CMFB_N
    mid = n_y1 + 0.7
    p_y0 = mid + 0.7
    p_y1 = p_y0 + CMFB_P
    top = p_y1 + CLEAR + RING
    first = x0 + RING + CLEAR
    x1 = first + 4 * CMFB_PITCH - 0.6 + CLEAR + RING

    # taps: substrate below and at the lower sides, well above and at the upper sides
    for xa in (x0, x1 - RING):
        cv.box("tap", xa, y0, xa + RING, mid - 0.4)
        cv.box("li", xa, y0, xa + RING, mid - 0.4)
        cv.cuts("licon", xa + 0.06, y0 + RING + 0.1, xa + RING - 0.06, mid - 0.55, 0.17, 0.34)
        cv.box("psdm", xa - 0.125, y0 - 0.125, xa + RING + 0.125, mid - 0.4 + 0.125)
        cv.box("tap", xa, mid + 0.3, xa + RING, top)
        cv.box("li", xa, mid + 0.3, xa + RING, top)
        cv.cuts("licon", xa + 0.06, mid + 0.45, xa + RING - 0.06, top - RING - 0.1, 0.17, 0.34)
        cv.box("nsdm", xa - 0.125, mid + 0.3 - 0.125, xa + RING + 0.125, top + 0.125)
    for ya, implant in ((y0, "psdm"), (top - RING, "nsdm")):
        cv.box("tap", x0, ya, x1, ya + RING)
        cv.box("li", x0, ya, x1, ya + RING)
        cv.cuts("licon", x0 + RING + 0.1, ya + 0.06, x1 - RING - 0.1, ya + RING - 0.06, 0.17, 0.34)
        cv.box(implant, x0 - 0.125, ya - 0.125, x1 + 0.125, ya + RING + 0.125)
    cv.box("nwell", x0 - 0.18, mid, x1 + 0.18, top + 0.18)

    # rails over the strips
    rails = {"vss": (y0, y0 + RING + 0.3), "vdd": (top - RING - 0.3, top)}
    for net, (ra, rb) in rails.items():
        cv.box("met1", x0, ra, x1, rb)
    cv.cuts("mcon", x0 + 0.4, y0 + 0.06, x1 - 0.4, y0 + RING - 0.06, 0.17, 0.19)
    cv.cuts("mcon", x0 + 0.4, top - RING + 0.06, x1 - 0.4, top - 0.06, 0.17, 0.19)

    last = first + 4 * CMFB_PITCH - 0.6
    cv.box("nsdm", first - 0.125, n_y0 - 0.125, last + 0.125, n_y1 + 0.125)
    cv.box("psdm", first - 0.125, p_y0 - 0.125, last + 0.125, p_y1 + 0.125)
    cv.box("lvtn", first - 0.18, n_y0 - 0.18, last + 0.18, p_y1 + 0.18)
    cv.box("npc", first, mid - 0.185, last, mid + 0.185)

    points = {}
    for k, name in enumerate(CMFB_ORDER):
        xs = first + k * CMFB_PITCH
        source, gate, drain = xs + CONTACT / 2, xs + CONTACT + CMFB_L / 2, xs + CONTACT + CMFB_L + CONTACT / 2
        for ya, yb in ((n_y0, n_y1), (p_y0, p_y1)):
            cv.box("diff", xs, ya, xs + 2 * CONTACT + CMFB_L, yb)
            diff_contacts(cv, source, ya, yb)
            diff_contacts(cv, drain, ya, yb)
        cv.box("poly", xs + CONTACT, n_y0 - 0.13, xs + CONTACT + CMFB_L, p_y1 + 0.13)
        poly_contact(cv, gate, mid)
        cv.box("met1", source - 0.13, rails["vss"][0], source + 0.13, n_y1)
        cv.box("met1", source - 0.13, p_y0, source + 0.13, rails["vdd"][1])
        cv.box("met1", drain - 0.13, n_y0, drain + 0.13, p_y1)
        points[name] = {"gate": (gate, mid), "drain": drain}

    # mir: sense drain, mirror gate and drain, output gate, adjacent in x so one met1 line joins them
    cv.box("met1", points["sense"]["drain"] - 0.13, mid - 0.145, points["output"]["gate"][0], mid + 0.145)

    # vctrl over the p row, from the reference and output drains
    vctrl_y = (p_y0 + p_y1) / 2
    for name in ("reference", "output"):
        via(cv, 1, points[name]["drain"], vctrl_y)
    points["vctrl_y"] = vctrl_y
    points["box"] = (x0, y0, x1, top + 0.18)
    points["rails"] = rails
    return points

# power-down switches, between the matrix and the cmfb: a standard-vt n row with the lvt pass gate
# beside it, and a standard-vt p row with the supply switches. The pass gate's vhead contact stands
# under the p row's, so one met3 column takes both to the header gates
PD_N, PD_GATE, PD_P, PD_FINGER = 1.0, 2.0, 1.0, 8.0
PD_NL, PD_PL = 0.15, 0.25
PD_SWITCHES = 7                          # four fingers of the cmfb switch, then three of the divider's
CMFB_VCTRL_Y = RING + CLEAR + CMFB_N + 1.4 + CMFB_P / 2


def power_down(cv, x0, y0):
    inner = x0 + RING + CLEAR
    small_x = inner + 0.44
    big_x = small_x + row_length([1, 1], PD_PL) + 0.5
    std_x = big_x - 0.3
    x1 = big_x + row_length([1] * PD_SWITCHES, PD_PL) + CLEAR + RING

    # n block: pass gate (vctrl, vhead, vctrl) and the pull-down with the inverter's nfet (pdb, vss, vctrl)
    n_top = y0 + RING + CLEAR + PD_GATE
    gate, gate_spans, n_strap_yc, n_strap = mos_row(cv, inner, n_top - PD_GATE, PD_GATE, PD_NL, [1, 1], "top")
    std, std_spans, _, _ = mos_row(cv, std_x, n_top - PD_N, PD_N, PD_NL, [1, 1], "top")
    n_ring_y1 = n_strap[1] + 0.4 + RING
    tap_ring(cv, "p", x0, y0, x1, n_ring_y1)
    gate_end = inner + row_length([1, 1], PD_NL)
    std_end = std_x + row_length([1, 1], PD_NL)
    cv.box("nsdm", inner - 0.125, n_top - PD_GATE - 0.125, std_end + 0.125, n_top + 0.125)
    cv.box("lvtn", inner - 0.18, n_top - PD_GATE - 0.18, gate_end + 0.18, n_top + 0.18)

    # p block: inverter's pfet and the header pull-up (vhead, vdd, pdb), then the supply switches
    nwell_y0 = n_ring_y1 + 0.4
    p_ring_y0 = nwell_y0 + 0.18
    y_bottom_p = p_ring_y0 + RING + 0.4 + STRAP + STRAP_GAP
    small, small_spans, p_strap_yc, p_strap = mos_row(cv, small_x, y_bottom_p, PD_P, PD_PL, [1, 1], "bottom")
    big, big_spans, _, _ = mos_row(cv, big_x, y_bottom_p, PD_FINGER, PD_PL, [1] * PD_SWITCHES, "bottom")
    p_ring_y1 = y_bottom_p + PD_FINGER + CLEAR + RING
    tap_ring(cv, "n", x0, p_ring_y0, x1, p_ring_y1)
    cv.box("nwell", x0 - 0.18, nwell_y0, x1 + 0.18, p_ring_y1 + 0.18)
    cv.box("psdm", small_x - 0.125, y_bottom_p - 0.125, big[-1] + CONTACT / 2 + 0.125, y_bottom_p + PD_FINGER + 0.125)

    # gates: pass gate contacted past its row, pd across the p row and down to the n row
    gate_contact = gate_end + 0.4
    pd_x = std[1]
    strap(cv, gate_spans[0][0], gate_contact + 0.165, n_strap, [gate_contact])
    strap(cv, std_spans[0][0], std_spans[-1][1], n_strap, [pd_x])
    head_gate = (small_spans[0][0] + small_spans[0][1]) / 2
    strap(cv, head_gate - 0.165, head_gate + 0.165, p_strap, [head_gate])
    strap(cv, small_spans[1][0], big_spans[-1][1], p_strap, [pd_x])
    cv.box("npc", gate_contact - 0.3, n_strap_yc - 0.185, pd_x + 0.3, n_strap_yc + 0.185)
    cv.box("npc", head_gate - 0.3, p_strap_yc - 0.185, pd_x + 0.3, p_strap_yc + 0.185)
    cv.box("met1", pd_x - 0.13, n_strap_yc, pd_x + 0.13, p_strap_yc)
    label_y = (n_strap[1] + p_strap[0]) / 2
    cv.label("met1", "pd", pd_x, label_y, pd_x - 0.13, label_y - 0.2, pd_x + 0.13, label_y + 0.2)

    # rails over the tap strips
    rails = {"vss": (y0, y0 + RING + 0.3), "vdd": (p_ring_y1 - RING - 0.3, p_ring_y1)}
    for ya, yb in rails.values():
        cv.box("met1", x0, ya, x1, yb)
    cv.cuts("mcon", x0 + 0.4, y0 + 0.06, x1 - 0.4, y0 + RING - 0.06, 0.17, 0.19)
    cv.cuts("mcon", x0 + 0.4, p_ring_y1 - RING + 0.06, x1 - 0.4, p_ring_y1 - 0.06, 0.17, 0.19)
    cv.box("met1", std[1] - 0.13, rails["vss"][0], std[1] + 0.13, n_top - PD_N)
    for xc in [small[1]] + big[0::2]:
        top = y_bottom_p + (PD_P if xc == small[1] else PD_FINGER)
        cv.box("met1", xc - 0.13, top, xc + 0.13, rails["vdd"][1])

    # vctrl: both pass gate sources and the pull-down drain, up to the bus that crosses here
    for xc in (gate[0], gate[2], std[2]):
        cv.box("met1", xc - 0.13, n_top, xc + 0.13, CMFB_VCTRL_Y + 0.16)
        via(cv, 1, xc, CMFB_VCTRL_Y)

    # pdb: one met1 run between the vctrl vias and the p straps
    pdb_y = (CMFB_VCTRL_Y + 0.16 + p_strap[0]) / 2
    cv.box("met1", head_gate - 0.13, pdb_y - 0.15, std[0] + 0.13, pdb_y + 0.15)
    cv.box("met1", head_gate - 0.13, pdb_y, head_gate + 0.13, p_strap_yc)
    cv.box("met1", small[2] - 0.13, pdb_y, small[2] + 0.13, y_bottom_p)
    cv.box("met1", gate_contact - 0.13, n_strap_yc, gate_contact + 0.13, pdb_y)
    cv.box("met1", std[0] - 0.13, n_top, std[0] + 0.13, pdb_y)

    # vhead: via stacks on the pass gate's drain and the pull-up's, under one met3 column
    column = gate[1]
    low, high = n_top - PD_GATE / 2, y_bottom_p + PD_P / 2
    for yc in (low, high):
        via(cv, 1, column, yc)
        via(cv, 2, column, yc)
    cv.box("met3", column - 0.15, low - 0.15, column + 0.15, high + 0.15)

    # switched supplies: vcmfb and vdiv buses over the switch row
    cmfb_y, div_y = y_bottom_p + 1.0, y_bottom_p + 2.0
    for xc in big[1:4:2]:
        via(cv, 1, xc, cmfb_y)
    for xc in big[5::2]:
        via(cv, 1, xc, div_y)
    cv.box("met2", big[1] - 0.16, cmfb_y - 0.3, x1, cmfb_y + 0.3)
    cv.box("met2", big[5] - 0.16, div_y - 0.3, big[7] + 0.16, div_y + 0.3)
    via(cv, 2, big[7], div_y)
    return {"box": (x0, y0, x1, p_ring_y1 + 0.18), "rails": rails, "column": (column, high),
            "vcmfb": cmfb_y, "vdiv": (big[7], div_y)}


def resistors(cv, x, y):
    # abba and cddc give each matched pair one centroid, so a gradient along the row moves both alike
    # rz and the sense resistors' vcms ends stand nearest the cmfb, because a femtofarad of wiring
    # on vctrl or vcms costs far more common-mode phase margin than one on the outputs
    found = res_array(cv, x, y, 25, "." + "EE" + "." + "ABBA" * 8 + "." + "CDDC" * 2 + ".")
    a, b, c, d, e = (found[letter] for letter in "ABCDE")
    pads = {"outp": a["b"], "outn": b["b"], "vdiv": c["a"], "vctrl": e["a"], "vz": e["b"]}
    for net, one, other in (("vcms", a["a"], b["a"]), ("vref", c["b"], d["b"])):
        pads[net] = cv.box("met1", min(one.left, other.left), one.bottom, max(one.right, other.right), one.top)

    # divider's low end straight to the ring
    side, pad = found["ring"][0], d["a"]
    cv.box("met1", pad.left, side.bottom, pad.right, pad.top)
    via_stack(cv, kdb.DBox(pad.left, side.bottom, pad.right, side.top), "li", "met1")
    return pads | {"ring": found["ring"], "bbox": found["bbox"]}


def build(name, path):
    size = SIZES[name]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cv = Canvas(name)
    core = matrix(cv, size, 5.0, 0.0)
    ring_x0, _, ring_x1, _ = core["box"]
    bus = core["bus"]

    # power-down block 1.7 um from the matrix and the cmfb, so its nwell keeps nwell.2a to both
    off = power_down(cv, ring_x1 + 1.7, 0.0)
    fb = cmfb(cv, off["box"][2] + 1.7, 0.0)
    fb_x0, _, fb_x1, fb_top = fb["box"]
    assert abs(fb["vctrl_y"] - CMFB_VCTRL_Y) < 1e-9

    # channel between the cmfb and the resistors: met3 drops into met3 tracks below everything;
    # vdiv drops from the power-down block and runs lowest, under the vref drop
    drop = {"vref": fb["reference"]["gate"][0], "vdiv": off["vdiv"][0], "outn": fb_x1 + 2.8, "outp": fb_x1 + 3.6}
    track = {"outp": -1.0, "outn": -2.0, "vref": -2.7, "vdiv": -3.4}
    vz_y = -4.3
    res = resistors(cv, fb_x1 + 4.4, 0.0)

    # supplies: vss rails joined across to the resistor ring, the power-down block's vdd rail strapped
    # to the matrix's; the cmfb's rail and well are vcmfb
    vss = core["rails"]["vss"]
    vdd = core["rails"]["vdd"]
    cv.box("met1", ring_x1, vss[0], fb_x0, vss[1])
    ring_left = res["ring"][2]
    cv.box("met1", fb_x1, vss[0], ring_left.right, vss[1])
    via_stack(cv, kdb.DBox(ring_left.left, ring_left.bottom, ring_left.right, ring_left.bottom + 4.0), "li", "met1")
    strap_x = ring_x1 + 0.5
    rail = off["rails"]["vdd"]
    cv.box("met1", strap_x - 0.2, min(rail[0], vdd[0]), strap_x + 0.2, max(rail[1], vdd[1]))
    cv.box("met1", strap_x - 0.2, rail[0], off["box"][0] + 0.3, rail[1])
    cv.box("met1", ring_x1 - 0.3, vdd[0], strap_x + 0.2, vdd[1])
    cmfb_x = fb_x0 + 0.3
    cmfb_rail = sum(fb["rails"]["vdd"]) / 2
    cv.box("met2", off["box"][2] - 0.1, off["vcmfb"] - 0.3, cmfb_x + 0.16, off["vcmfb"] + 0.3)
    cv.box("met2", cmfb_x - 0.16, cmfb_rail, cmfb_x + 0.16, off["vcmfb"])
    via(cv, 1, cmfb_x, cmfb_rail)

    # vctrl: cmfb bus over its p row and the power-down block, jogged up to the matrix gap bus and
    # straight on to rz
    jog_x = ring_x1 + 0.5
    rz_x = res["vctrl"].center().x
    cv.box("met2", jog_x - 0.2, fb["vctrl_y"] - 0.2, rz_x + 0.2, fb["vctrl_y"] + 0.2)
    cv.box("met2", jog_x - 0.2, fb["vctrl_y"] - 0.2, jog_x + 0.2, bus["vctrl"] + 0.2)
    cv.box("met2", ring_x1 - 0.1, bus["vctrl"] - 0.2, jog_x + 0.2, bus["vctrl"] + 0.2)

    # vhead: gap bus out to the power-down block's column
    column, column_y = off["column"]
    cv.box("met2", ring_x1 - 0.1, bus["vhead"] - 0.2, column + 0.2, bus["vhead"] + 0.2)
    via(cv, 2, column, bus["vhead"])
    cv.box("met3", column - 0.15, column_y, column + 0.15, bus["vhead"] + 0.15)

    # drops: where each net enters its met3 column
    gate_y = fb["reference"]["gate"][1]
    tops = {"vref": gate_y, "vdiv": off["vdiv"][1], "outn": bus["outn"], "outp": bus["outp"]}
    sense_x = fb["sense"]["gate"][0]
    for x in (drop["vref"], sense_x):
        via(cv, 1, x, gate_y)
        via(cv, 2, x, gate_y)
    for net in ("outn", "outp"):
        cv.box("met2", ring_x1 - 0.1, bus[net] - 0.3, drop[net] + 0.2, bus[net] + 0.3)
        via(cv, 2, drop[net], bus[net])
    for net, x in drop.items():
        cv.box("met3", x - 0.15, track[net] - 0.15, x + 0.15, tops[net] + 0.15)

    # tracks to the resistor pads, each pad's met1 run down to its track
    for net, y in track.items():
        pad = res[net]
        x = pad.center().x
        cv.box("met3", drop[net] - 0.15, y - 0.15, x + 0.165, y + 0.15)
        cv.box("met1", pad.left, y - 0.16, pad.right, pad.top)
        via(cv, 1, x, y)
        via(cv, 2, x, y)

    # rz and the sense resistors' common end, each reached in met2 at its own height
    pad = res["vctrl"]
    cv.box("met1", pad.left, pad.bottom, pad.right, fb["vctrl_y"] + 0.16)
    via(cv, 1, rz_x, fb["vctrl_y"])
    pad = res["vcms"]
    vcms_x = pad.center().x
    cv.box("met2", sense_x, gate_y - 0.15, vcms_x, gate_y + 0.15)
    via(cv, 1, vcms_x, gate_y)

    # sense capacitors above the cmfb, on one vcms plate tied down to the sense gate's column
    caps = mim_pair(cv, fb_x0 + 0.5, fb_top + 1.5, size["sense"], size["sense"])
    plate = caps["bbox"]
    cv.box("met3", sense_x - 0.15, gate_y, sense_x + 0.15, plate.bottom + 0.5)
    left_top, right_top = caps["top"]
    cv.box("met4", right_top.left, right_top.bottom, drop["outn"] + 0.165, right_top.top)
    via(cv, 3, drop["outn"], right_top.center().y)
    high = plate.top + 0.6
    cv.box("met4", left_top.left, left_top.bottom, left_top.right, high + 0.3)
    cv.box("met4", left_top.left, high - 0.3, drop["outp"] + 0.165, high + 0.3)
    via(cv, 3, drop["outp"], high)

    # compensation capacitor over the matrix: vss plate, top plate down and across to rz
    big = mim_cap(cv, ring_x0 - 2.2, 0.8, size["compensation"], size["compensation"])
    tab = big["bottom"]
    stack_x = (tab.left + tab.right) / 2
    cv.box("met3", tab.left, vss[0] + 0.05, tab.right, tab.bottom + 0.5)
    via(cv, 1, stack_x, (vss[0] + vss[1]) / 2)
    via(cv, 2, stack_x, (vss[0] + vss[1]) / 2)
    top = big["top"]
    vz_x = res["vz"].center().x
    cv.box("met4", top.left, vz_y - 0.3, top.left + 2.0, top.bottom + 0.5)
    cv.box("met4", top.left, vz_y - 0.3, vz_x + 0.3, vz_y + 0.3)
    pad = res["vz"]
    cv.box("met1", pad.left, vz_y - 0.16, pad.right, pad.top)
    via(cv, 1, vz_x, vz_y)
    via(cv, 2, vz_x, vz_y)
    via(cv, 3, vz_x, vz_y)
    cv.box("met3", vz_x - 0.25, vz_y - 0.25, vz_x + 0.25, vz_y + 0.25)

    # ports
    for net in ("inp", "inn"):
        cv.label("met2", net, ring_x0 + 0.2, bus[net], ring_x0, bus[net] - 0.2, ring_x0 + 0.4, bus[net] + 0.2)
    for net in ("outp", "outn"):
        cv.label("met2", net, ring_x1 - 0.3, bus[net], ring_x1 - 0.6, bus[net] - 0.3, ring_x1, bus[net] + 0.3)
    cv.label("met2", "vctrl", jog_x, bus["vctrl"], jog_x - 0.2, bus["vctrl"] - 0.2, jog_x + 0.2, bus["vctrl"] + 0.2)
    cv.label("met1", "vss", ring_x0 + 1.0, (vss[0] + vss[1]) / 2, ring_x0 + 0.5, vss[0], ring_x0 + 1.5, vss[1])
    cv.label("met1", "vdd", ring_x0 + 1.0, (vdd[0] + vdd[1]) / 2, ring_x0 + 0.5, vdd[0], ring_x0 + 1.5, vdd[1])

    cv.write(path)
    return cv


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in SIZES:
        sys.exit(f"usage: ota.py {{{'|'.join(SIZES)}}} OUT.gds")
    build(sys.argv[1], sys.argv[2])
