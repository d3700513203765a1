import os
import sys

from primitives import Canvas, bar_array, kdb, via_stack

WIDTH = 0.69
LENGTHS = {"a": 14.785, "b": 14.35, "c": 14.785, "d": 14.35}
ORDER = "." + "abcddcba" * 2 + "."      # every resistor on one centroid, a dummy at each end
PORTS = {"a": "inp", "b": "dacp", "c": "inn", "d": "dacn"}
JOINED = {"outp": "ab", "outn": "cd"}


def build(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cv = Canvas("resistor1")
    found = bar_array(cv, 0.0, 0.0, WIDTH, LENGTHS, ORDER)
    box = found["bbox"]

    # pads run down over the ring to the cell's bottom edge
    pads = {net: found[letter]["a"] for letter, net in PORTS.items()}
    for net, (one, other) in JOINED.items():
        first, second = found[one]["b"], found[other]["b"]
        pads[net] = cv.box("met1", min(first.left, second.left), first.bottom,
                           max(first.right, second.right), first.top)
    for net, pad in pads.items():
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
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/resistor1.gds")
