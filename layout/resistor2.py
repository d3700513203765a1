import os
import sys

from primitives import Canvas, bar_array, kdb, via_stack

WIDTH = 0.69
LENGTH = 14.785                         # r_in's bar, so r_2 is two r_in in its ends too
ORDER = "." + "abba" * 4 + "."
PORTS = {("a", "a"): "inp", ("b", "a"): "inn", ("a", "b"): "outp", ("b", "b"): "outn"}


def build(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cv = Canvas("resistor2")
    found = bar_array(cv, 0.0, 0.0, WIDTH, {"a": LENGTH, "b": LENGTH}, ORDER)
    box = found["bbox"]

    # pads run down over the ring to the cell's bottom edge
    for (letter, end), net in PORTS.items():
        pad = found[letter][end]
        cv.box("met1", pad.left, box.bottom, pad.right, pad.top)
        cv.label("met1", net, pad.center().x, box.bottom + 0.3, pad.left, box.bottom, pad.right, box.bottom + 0.6)

    # substrate on the left side of the ring
    side = found["ring"][2]
    middle = side.center().y
    via_stack(cv, kdb.DBox(side.left, middle - 2.0, side.right, middle + 2.0), "li", "met1")
    cv.label("met1", "vss", side.center().x, middle, side.left, middle - 2.0, side.right, middle + 2.0)

    cv.write(path)
    return cv


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/resistor2.gds")
