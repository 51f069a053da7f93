"""A LEF macro's size and pins (layer and rectangles), for the datasheet's pin table and the pins' placement."""
import re
import sys
from dataclasses import dataclass, field


class LefError(Exception):
    """The LEF does not give the macro, its size or its pins."""


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list = field(default_factory=list)  # (layer, x1, y1, x2, y2) in um

    def span(self):
        """Least and greatest x and y over the pin's rectangles: (x1, y1, x2, y2)."""
        return (min(r[1] for r in self.rects), min(r[2] for r in self.rects),
                max(r[3] for r in self.rects), max(r[4] for r in self.rects))

    def layers(self):
        return sorted({r[0] for r in self.rects})


def read_macro(text, name):
    """The macro's (width, height) in um and its pins in the LEF's order."""
    lines = [line.split("#")[0].strip() for line in text.splitlines()]
    try:
        start = lines.index(f"MACRO {name}")
    except ValueError:
        raise LefError(f"no MACRO {name}") from None
    size, pins, pin, layer = None, [], None, None
    for number, line in enumerate(lines[start + 1:], start + 2):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "END" and words[1:] == [name]:
            break
        if words[0] == "SIZE":
            if len(words) != 5 or words[2] != "BY":
                raise LefError(f"line {number}: garbled SIZE: {line}")
            size = (_number(words[1], number), _number(words[3], number))
        elif words[0] == "PIN":
            pin = Pin(words[1])
            layer = None
        elif pin is not None and words[0] == "END" and words[1:] == [pin.name]:
            if not pin.rects:
                raise LefError(f"line {number}: pin {pin.name} has no rectangle")
            pins.append(pin)
            pin = None
        elif pin is not None and words[0] == "DIRECTION":
            pin.direction = words[1]
        elif pin is not None and words[0] == "USE":
            pin.use = words[1]
        elif pin is not None and words[0] == "LAYER":
            layer = words[1]
        elif pin is not None and words[0] == "RECT":
            if layer is None or len(words) != 6 or words[5] != ";":
                raise LefError(f"line {number}: garbled RECT: {line}")
            x1, y1, x2, y2 = (_number(w, number) for w in words[1:5])
            if x2 <= x1 or y2 <= y1:
                raise LefError(f"line {number}: empty RECT: {line}")
            pin.rects.append((layer, x1, y1, x2, y2))
    else:
        raise LefError(f"MACRO {name} has no END")
    if pin is not None:
        raise LefError(f"pin {pin.name} has no END")
    if size is None:
        raise LefError(f"MACRO {name} has no SIZE")
    if not pins:
        raise LefError(f"MACRO {name} has no PIN")
    return size, pins


def _number(word, line):
    try:
        return float(word)
    except ValueError:
        raise LefError(f"line {line}: {word!r} is not a number") from None


def outside(pins, names, x1, x2):
    """Names of the named pins with any rectangle outside x1..x2 (um); a name not among the pins raises."""
    found = {pin.name: pin for pin in pins}
    missing = [name for name in names if name not in found]
    if missing:
        raise LefError(f"no pin {', '.join(missing)}")
    return [name for name in names if found[name].span()[0] < x1 or found[name].span()[2] > x2]


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m nildar.lef FILE.lef MACRO")
    (width, height), pins = read_macro(open(sys.argv[1]).read(), sys.argv[2])
    print(f"{sys.argv[2]}: {width:g} x {height:g} um")
    for pin in pins:
        print(pin.name, ",".join(pin.layers()), *(f"{v:g}" for v in pin.span()))
