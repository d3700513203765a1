import sys

try:
    import klayout.db as kdb
except ImportError:
    sys.exit("layout: the klayout python module is missing; run 'make setup' or use $PYTHON_EXE")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {}

    def layer(self, name, table=LAYERS):
        key = table[name]
        if key not in self.index:
            self.index[key] = self.layout.layer(*key)
        return self.index[key]

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        shape = kdb.DBox(x0, y0, x1, y1)
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def label(self, metal, text, x, y, x0, y0, x1, y1):
        self.cell.shapes(self.layer(metal, LABELS)).insert(kdb.DText(text, snap(x), snap(y)))
        self.cell.shapes(self.layer(metal, PINS)).insert(kdb.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def cuts(self, name, x0, y0, x1, y1, size, space):
        return cut_area(self, name, kdb.DBox(snap(x0), snap(y0), snap(x1), snap(y1)), size, space, 0)

    def write(self, path):
        self.layout.write(path)


# device geometry (um)
CONTACT = 0.29      # licon 0.17 with 0.06 of diffusion each side
INNER = 0.21        # poly spacing between gates of one string, no contact
STRAP_GAP = 0.2     # diffusion edge to gate strap
STRAP = 0.33        # licon 0.17 with 0.08 of poly each side
RING = 0.29         # tap ring width


def diff_contacts(cv, xc, y0, y1):
    cv.cuts("licon", xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06, 0.17, 0.17)
    cv.box("li", xc - 0.085, y0 - 0.02, xc + 0.085, y1 + 0.02)
    cv.cuts("mcon", xc - 0.085, y0 + 0.1, xc + 0.085, y1 - 0.1, 0.17, 0.19)
    cv.box("met1", xc - 0.13, y0, xc + 0.13, y1)


def poly_contact(cv, xc, yc):
    cv.box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    cv.box("li", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
    cv.box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    cv.box("met1", xc - 0.13, yc - 0.165, xc + 0.13, yc + 0.165)


# cut, its half size, and the half widths (x, y) of the metals below and above it
VIA_LEVELS = {
    1: ("via1", 0.075, "met1", (0.13, 0.16), "met2", (0.16, 0.13)),
    2: ("via2", 0.1, "met2", (0.185, 0.14), "met3", (0.165, 0.165)),
    3: ("via3", 0.1, "met3", (0.19, 0.16), "met4", (0.165, 0.165)),
}


def via(cv, level, xc, yc):
    cut, half, lower, (lx, ly), upper, (ux, uy) = VIA_LEVELS[level]
    cv.box(cut, xc - half, yc - half, xc + half, yc + half)
    cv.box(lower, xc - lx, yc - ly, xc + lx, yc + ly)
    cv.box(upper, xc - ux, yc - uy, xc + ux, yc + uy)


def mos_row(cv, x0, y0, width, length, groups, strap_side):
    """One diffusion of series strings, groups[k] gates between contacts k and k+1."""
    y1 = y0 + width
    cv.box("diff", x0, y0, x0 + row_length(groups, length), y1)
    if strap_side == "top":
        strap_y0, strap_y1 = y1 + STRAP_GAP, y1 + STRAP_GAP + STRAP
        gate_y0, gate_y1 = y0 - 0.13, strap_y1
    else:
        strap_y0, strap_y1 = y0 - STRAP_GAP - STRAP, y0 - STRAP_GAP
        gate_y0, gate_y1 = strap_y0, y1 + 0.13

    contacts, spans = [], []
    x = x0
    for count in groups + [None]:
        contacts.append(x + CONTACT / 2)
        diff_contacts(cv, x + CONTACT / 2, y0, y1)
        x += CONTACT
        if count is None:
            break
        left = x
        for gate in range(count):
            cv.box("poly", x, gate_y0, x + length, gate_y1)
            x += length + (INNER if gate < count - 1 else 0)
        spans.append((left, x))
    strap_yc = (strap_y0 + strap_y1) / 2
    return contacts, spans, strap_yc, (strap_y0, strap_y1)


def row_length(groups, length):
    gates = sum(groups)
    return (len(groups) + 1) * CONTACT + gates * length + (gates - len(groups)) * INNER


def strap(cv, x0, x1, strap_y, contact_x):
    cv.box("poly", x0, strap_y[0], x1, strap_y[1])
    yc = (strap_y[0] + strap_y[1]) / 2
    for xc in contact_x:
        poly_contact(cv, xc, yc)


def tap_ring(cv, kind, x0, y0, x1, y1):
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        cv.box("tap", sx0, sy0, sx1, sy1)
        cv.box("li", sx0, sy0, sx1, sy1)
    cv.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + RING + 0.125)
    cv.box(implant, x0 - 0.125, y1 - RING - 0.125, x1 + 0.125, y1 + 0.125)
    cv.box(implant, x0 - 0.125, y0 - 0.125, x0 + RING + 0.125, y1 + 0.125)
    cv.box(implant, x1 - RING - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # licons along each side, clear of the corners
    inset = 0.06
    cv.cuts("licon", x0 + RING + 0.1, y0 + inset, x1 - RING - 0.1, y0 + RING - inset, 0.17, 0.34)
    cv.cuts("licon", x0 + RING + 0.1, y1 - RING + inset, x1 - RING - 0.1, y1 - inset, 0.17, 0.34)
    cv.cuts("licon", x0 + inset, y0 + RING + 0.1, x0 + RING - inset, y1 - RING - 0.1, 0.17, 0.34)
    cv.cuts("licon", x1 - RING + inset, y0 + RING + 0.1, x1 - inset, y1 - RING - 0.1, 0.17, 0.34)



# passives: res_high_po bars at 0.35 um and cap_mim_m3_1
BAR = 0.35
BAR_PITCH = 0.56        # poly.2 between bars and li.3 between their heads
SLOT = (0.19, 2.0)      # precision resistor contact slot
HEAD = SLOT[1] + 0.08   # poly past poly.res, which is the l that Magic extracts
RPM_MARGIN = 0.2
NPC_MARGIN = 0.095
BAR_TO_TAP = 0.6        # Magic's poly.9 wants 0.48
RES_TAP = 0.34
LINK = 0.29             # met1 link over an mcon
LINK_SPACE = 0.14
CAP_MARGIN = 0.2        # met3 around capm
CAP_VIA_MARGIN = 0.26   # capm to via3, as Magic's own generator draws it
CAP_TAB = 1.1           # bottom plate terminal beside capm
CAP_TAB_SPACE = 0.5     # capm.11

VIAS = [("li", "mcon", "met1", 0.17, 0.19, 0.06), ("met1", "via1", "met2", 0.15, 0.17, 0.085),
        ("met2", "via2", "met3", 0.2, 0.2, 0.085), ("met3", "via3", "met4", 0.2, 0.2, 0.09)]


def cut_area(cv, layer, area, size, space, margin):
    counts, starts = [], []
    for low, high in ((area.left, area.right), (area.bottom, area.top)):
        room = high - low - 2 * margin
        count = int((room + space) / (size + space) + 1e-9)
        if count < 1:
            raise ValueError(f"no {layer} cut fits in {area}")
        counts.append(count)
        starts.append(low + margin + snap((room - count * size - (count - 1) * space) / 2))
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = starts[0] + i * (size + space), starts[1] + j * (size + space)
            cv.box(layer, x, y, x + size, y + size)
    ends = [start + count * size + (count - 1) * space for start, count in zip(starts, counts)]
    return kdb.DBox(starts[0], starts[1], *ends)


def via_stack(cv, area, bottom, top):
    names = [low for low, *_ in VIAS] + [VIAS[-1][2]]
    shape = cv.box(bottom, area.left, area.bottom, area.right, area.top)
    for low, cut, high, size, space, margin in VIAS[names.index(bottom):names.index(top)]:
        cut_area(cv, cut, area, size, space, margin)
        shape = cv.box(high, area.left, area.bottom, area.right, area.top)
    return shape


def res_bar(cv, x, y, length):
    half, slot = BAR / 2, SLOT[0] / 2
    cv.box("poly", x - half, y - HEAD, x + half, y + length + HEAD)
    cv.box("polyres", x - half, y, x + half, y + length)
    cv.box("licon", x - slot, y - SLOT[1], x + slot, y)
    cv.box("licon", x - slot, y + length, x + slot, y + length + SLOT[1])
    return (cv.box("li", x - half, y - HEAD, x + half, y + 0.08),
            cv.box("li", x - half, y + length - 0.08, x + half, y + length + HEAD))


def link_band(head, end, band):
    step = band * (LINK + LINK_SPACE)
    if end == "bottom":
        return head.bottom + step, head.bottom + step + LINK
    return head.top - step - LINK, head.top - step


def res_array(cv, x, y, bar_length, order):
    """Resistor bars in a substrate tap ring, one letter of order per bar, '.' for a dummy.

    A resistor's bars are joined in series in the order they stand, by met1 links alternating
    between top and bottom heads, on one of two bands by the resistor's rank. Its pads "a" and
    "b" are over its first and last heads.
    """
    bar_length = snap(bar_length)
    margin = 0.125 + RES_TAP + BAR_TO_TAP
    left, bottom = x + margin, y + margin + HEAD
    centres = [snap(left + BAR / 2 + n * BAR_PITCH) for n in range(len(order))]
    heads = [res_bar(cv, centre, bottom, bar_length) for centre in centres]
    poly = kdb.DBox(left, bottom - HEAD, centres[-1] + BAR / 2, bottom + bar_length + HEAD)
    for layer, grow in (("rpm", RPM_MARGIN), ("npc", NPC_MARGIN)):
        cv.box(layer, poly.left - grow, poly.bottom - grow, poly.right + grow, poly.top + grow)

    letters = sorted({letter for letter in order if letter != "."}, key=order.index)
    taken = {"bottom": [], "top": []}
    found = {}
    for rank, letter in enumerate(letters):
        band = rank % 2
        places = [n for n, each in enumerate(order) if each == letter]
        for step, (one, other) in enumerate(zip(places, places[1:])):
            end = "top" if step % 2 == 0 else "bottom"
            taken[end].append((one, other, {band}, letter))
            low, high = link_band(heads[one][1 if end == "top" else 0], end, band)
            for n in (one, other):
                cv.box("mcon", centres[n] - 0.085, (low + high) / 2 - 0.085, centres[n] + 0.085, (low + high) / 2 + 0.085)
            cv.box("met1", centres[one] - LINK / 2, low, centres[other] + LINK / 2, high)
        last_end = "bottom" if len(places) % 2 == 0 else "top"
        pads = {}
        for key, n, end in (("a", places[0], "bottom"), ("b", places[-1], last_end)):
            taken[end].append((n, n, {0, 1}, letter))
            head = heads[n][1 if end == "top" else 0]
            for each in (0, 1):
                low, high = link_band(head, end, each)
                cv.box("mcon", centres[n] - 0.085, (low + high) / 2 - 0.085, centres[n] + 0.085, (low + high) / 2 + 0.085)
            pads[key] = cv.box("met1", centres[n] - LINK / 2, head.bottom, centres[n] + LINK / 2, head.top)
        found[letter] = pads

    # two resistors may share a band only where their links do not overlap
    for end, spans in taken.items():
        for n, (first, last, bands, letter) in enumerate(spans):
            for other_first, other_last, other_bands, other in spans[n + 1:]:
                if letter != other and bands & other_bands and first <= other_last and other_first <= last:
                    raise ValueError(f"{letter} and {other} cross at the {end} heads")

    outer = kdb.DBox(x, y, poly.right + margin, poly.top + margin)
    cv.box("psdm", outer.left, outer.bottom, outer.right, outer.top)
    inner = outer.enlarged(-0.125, -0.125)
    found["ring"] = res_ring(cv, inner)
    for n, letter in enumerate(order):
        if letter == ".":
            low, high = heads[n]
            cv.box("li", low.left, inner.bottom, low.right, low.top)
            cv.box("li", high.left, high.bottom, high.right, inner.top)
    found["bbox"] = outer
    return found


def res_ring(cv, outer):
    sides = []
    for x0, y0, x1, y1 in ((outer.left, outer.bottom, outer.right, outer.bottom + RES_TAP),
                           (outer.left, outer.top - RES_TAP, outer.right, outer.top),
                           (outer.left, outer.bottom + RES_TAP, outer.left + RES_TAP, outer.top - RES_TAP),
                           (outer.right - RES_TAP, outer.bottom + RES_TAP, outer.right, outer.top - RES_TAP)):
        cv.box("tap", x0, y0, x1, y1)
        area = kdb.DBox(x0, y0, x1, y1)
        if area.width() > area.height():
            area = area.enlarged(-RES_TAP, 0)
        cut_area(cv, "licon", area, 0.17, 0.34, 0.085)
        sides.append(cv.box("li", x0, y0, x1, y1))
    return sides


def mim_cap(cv, x, y, w, l):
    capm = cv.box("capm", x + CAP_MARGIN, y + CAP_MARGIN, x + CAP_MARGIN + w, y + CAP_MARGIN + l)
    right = capm.right + CAP_TAB_SPACE + CAP_TAB
    plate = cv.box("met3", x, y, right, capm.top + CAP_MARGIN)
    vias = cut_area(cv, "via3", capm.enlarged(-CAP_VIA_MARGIN, -CAP_VIA_MARGIN), 0.2, 0.2, 0)
    top = cv.box("met4", vias.left - 0.065, vias.bottom - 0.065, vias.right + 0.065, vias.top + 0.065)
    tab = kdb.DBox(capm.right + CAP_TAB_SPACE, y, right, plate.top)
    return {"top": top, "bottom": tab, "capm": capm, "bbox": plate}


def mim_pair(cv, x, y, w, l):
    # one met3 plate for the shared bottom, or capm.2b asks 1.2 um between plates
    one = mim_cap(cv, x, y, w, l)
    other = mim_cap(cv, one["bbox"].right, y, w, l)
    return {"top": [one["top"], other["top"]], "bottom": [one["bottom"], other["bottom"]],
            "bbox": one["bbox"] + other["bbox"]}


def tap_strip(cv, kind, x0, y0, x1, y1, end=0.15):
    # licons stop short of the strip's ends, where a tap must overlap its contact by 0.12 um
    implant = "psdm" if kind == "p" else "nsdm"
    cv.box("tap", x0, y0, x1, y1)
    strip = cv.box("li", x0, y0, x1, y1)
    cv.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    area = kdb.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    if area.width() > area.height():
        area = area.enlarged(-end, -0.06)
    else:
        area = area.enlarged(-0.06, -end)
    cut_area(cv, "licon", area, 0.17, 0.34, 0)
    return strip


def mim_array(cv, boxes):
    """MIM capacitors on one met3 bottom plate, one capm per (x0, y0, x1, y1) box.

    Returns each capacitor's met4 top over its via3 array, in the order given, and the plate.
    """
    tops = []
    for x0, y0, x1, y1 in boxes:
        capm = cv.box("capm", x0, y0, x1, y1)
        vias = cut_area(cv, "via3", capm.enlarged(-CAP_VIA_MARGIN, -CAP_VIA_MARGIN), 0.2, 0.2, 0)
        tops.append(cv.box("met4", vias.left - 0.065, vias.bottom - 0.065, vias.right + 0.065, vias.top + 0.065))
    left = min(box[0] for box in boxes) - CAP_MARGIN
    bottom = min(box[1] for box in boxes) - CAP_MARGIN
    right = max(box[2] for box in boxes) + CAP_MARGIN
    top = max(box[3] for box in boxes) + CAP_MARGIN
    plate = cv.box("met3", left, bottom, right, top)
    return tops, plate


# res_high_po bars of any width that Magic knows (0.35, 0.69, 1.41, 2.85 and 5.73), a length for each resistor
BAR_SPACE = 0.21        # poly.2 between precision resistors
BANDS = 4


def wide_bar(cv, x, y, width, length):
    half, slot = width / 2, SLOT[0] / 2
    cv.box("poly", x - half, y - HEAD, x + half, y + length + HEAD)
    cv.box("polyres", x - half, y, x + half, y + length)
    cv.box("licon", x - slot, y - SLOT[1], x + slot, y)
    cv.box("licon", x - slot, y + length, x + slot, y + length + SLOT[1])
    return (cv.box("li", x - half, y - HEAD, x + half, y + 0.08),
            cv.box("li", x - half, y + length - 0.08, x + half, y + length + HEAD))


def bar_array(cv, x, y, width, lengths, order):
    """Resistor bars in a substrate tap ring, as res_array, for bars of any drawable width.

    lengths gives each letter's bar length. The bars stand on one bottom line, and the links
    take one band per resistor, up to four, so that four resistors can interleave. The top
    links are placed from the shortest bar's head, which every longer head overlaps.
    """
    letters = sorted({letter for letter in order if letter != "."}, key=order.index)
    if len(letters) > BANDS:
        raise ValueError(f"{len(letters)} resistors need more than {BANDS} link bands")
    lengths = {letter: snap(value) for letter, value in lengths.items()}
    shortest, longest = min(lengths.values()), max(lengths.values())
    reach = BANDS * LINK + (BANDS - 1) * LINK_SPACE
    if longest - shortest > HEAD + 0.08 - reach - 0.06:
        raise ValueError("bar lengths differ by more than a head can take")

    pitch = width + BAR_SPACE
    margin = 0.125 + RES_TAP + BAR_TO_TAP
    left, bottom = x + margin, y + margin + HEAD
    centres = [snap(left + width / 2 + n * pitch) for n in range(len(order))]
    heads = [wide_bar(cv, centre, bottom, width, lengths.get(letter, longest))
             for centre, letter in zip(centres, order)]
    top_line = bottom + shortest + HEAD
    poly = kdb.DBox(left, bottom - HEAD, centres[-1] + width / 2, bottom + longest + HEAD)
    for layer, grow in (("rpm", RPM_MARGIN), ("npc", NPC_MARGIN)):
        cv.box(layer, poly.left - grow, poly.bottom - grow, poly.right + grow, poly.top + grow)

    def band_of(n, end, band):
        head = heads[n][0]
        if end == "top":
            head = kdb.DBox(head.left, top_line - HEAD, head.right, top_line)
        return link_band(head, end, band)

    def contact(n, low, high):
        yc = (low + high) / 2
        cv.box("mcon", centres[n] - 0.085, yc - 0.085, centres[n] + 0.085, yc + 0.085)

    taken = {"bottom": [], "top": []}
    found = {}
    for band, letter in enumerate(letters):
        places = [n for n, each in enumerate(order) if each == letter]
        for step, (one, other) in enumerate(zip(places, places[1:])):
            end = "top" if step % 2 == 0 else "bottom"
            taken[end].append((one, other, {band}, letter))
            low, high = band_of(one, end, band)
            contact(one, low, high)
            contact(other, low, high)
            cv.box("met1", centres[one] - LINK / 2, low, centres[other] + LINK / 2, high)
        last_end = "bottom" if len(places) % 2 == 0 else "top"
        pads = {}
        for key, n, end in (("a", places[0], "bottom"), ("b", places[-1], last_end)):
            taken[end].append((n, n, set(range(BANDS)), letter))
            head = heads[n][1 if end == "top" else 0]
            for each in range(BANDS):
                contact(n, *band_of(n, end, each))
            pads[key] = cv.box("met1", centres[n] - LINK / 2, head.bottom, centres[n] + LINK / 2, head.top)
        found[letter] = pads

    for end, spans in taken.items():
        for n, (first, last, bands, letter) in enumerate(spans):
            for other_first, other_last, other_bands, other in spans[n + 1:]:
                if letter != other and bands & other_bands and first <= other_last and other_first <= last:
                    raise ValueError(f"{letter} and {other} cross at the {end} heads")

    outer = kdb.DBox(x, y, poly.right + margin, poly.top + margin)
    cv.box("psdm", outer.left, outer.bottom, outer.right, outer.top)
    inner = outer.enlarged(-0.125, -0.125)
    found["ring"] = res_ring(cv, inner)
    for n, letter in enumerate(order):
        if letter == ".":
            low, high = heads[n]
            cv.box("li", low.left, inner.bottom, low.right, low.top)
            cv.box("li", high.left, high.bottom, high.right, inner.top)
    found["centres"] = centres
    found["bbox"] = outer
    return found
