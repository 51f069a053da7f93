"""An extracted cell's parallel devices merged into one instance each, for faster simulation.

Four-terminal devices (X lines) whose nets (drain and source in either order), model and sizes are
the same are one instance with mult = m = their count, the form the schematics use. The kit scales
each device's mismatch by sqrt(l x w x mult), so the merged instance keeps the spread of the devices'
mean. A kit diode (two nets) is never merged, since the kit's diode subcircuit ignores mult; it gets
the kit's series resistance in the unit of its area (KIT_DIODES). Any other X line of another form
fails, and every line that is not an X line passes unchanged.
"""
import argparse
import sys
from pathlib import Path

SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd", "sa": "sb", "sb": "sa"}
COUNTS = ("m", "mult")
# The kit's pw2nd diode states rs_int as 981e-12, for an area in m2, while its js, jsw, cj and cjsw and
# the extraction's area are per um2: 981 ohm um2 in that unit, as the schematics set it
# (notes/reverse-diode.md). Without it the diode's internal node stops a transient.
KIT_DIODES = {"sky130_fd_pr__diode_pw2nd_05v5": ("rs_int", "981")}


class MergeError(Exception):
    """The netlist can't be read as an extracted cell."""


def logical_lines(text):
    """Lines with their '+' continuations joined, as (first line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw.rstrip()))
    return lines


def device(number, line):
    """(name, nets, model, params, count) of a four-terminal subcircuit device line."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise MergeError(f"line {number}: not a device with four nets, a model and sizes: {line}")
    params, count = {}, {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise MergeError(f"line {number}: garbled parameter {word}")
        key = key.lower()
        if key in COUNTS:
            try:
                number_of = float(value)
            except ValueError:
                raise MergeError(f"line {number}: {key} is not a number: {value}") from None
            if number_of != int(number_of) or number_of < 1:
                raise MergeError(f"line {number}: {key} is not a whole count: {value}")
            count[key] = int(number_of)
        else:
            params[key] = value
    if len(set(count.values())) > 1:
        raise MergeError(f"line {number}: m and mult differ")
    drain, gate, source, bulk = words[1:5]
    if source < drain:
        drain, source = source, drain
        params = {SWAPPED.get(key, key): value for key, value in params.items()}
    return words[0], (drain, gate, source, bulk), words[5], params, next(iter(count.values()), 1)


def diode(number, line):
    """A kit diode's line with the series resistance of KIT_DIODES set, unless the line sets it already."""
    words = line.split()
    key, value = KIT_DIODES[words[3]]
    given = {word.partition("=")[0].lower() for word in words[4:]}
    if "area" not in given or any("=" not in word for word in words[4:]):
        raise MergeError(f"line {number}: a diode with two nets, its model and its area: {line}")
    if any(word.partition("=")[0].lower() in COUNTS for word in words[4:]):
        raise MergeError(f"line {number}: a kit diode with a count, which its subcircuit ignores: {line}")
    return line if key in given else f"{line} {key}={value}"


def merge(text, devices=True):
    """The netlist with each group of parallel devices as one instance, and the number of groups. With
    devices False only the kit diodes change, and every other line passes as it is."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise MergeError("no .subckt")
    if not any(line.lower().startswith(".ends") for _, line in lines):
        raise MergeError("no .ends")
    groups, out = {}, []
    for number, line in lines:
        if line[:1] in ("X", "x") and len(line.split()) > 3 and line.split()[3] in KIT_DIODES:
            out.append(diode(number, line))
        elif line[:1] in ("X", "x") and devices:
            name, nets, model, params, count = device(number, line)
            key = (nets, model, tuple(sorted(params.items())))
            if key in groups:
                groups[key][1] += count
                continue
            groups[key] = [name, count]
            out.append(key)
        else:
            out.append(line)
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        nets, model, params = item
        name, count = groups[item]
        sizes = " ".join(f"{key}={value}" for key, value in params)
        merged.append(f"{name} {' '.join(nets)} {model} {sizes} mult={count} m={count}")
    return "\n".join(merged) + "\n", len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nildar.merge")
    parser.add_argument("--diodes-only", action="store_true", help="set the kit diodes' series resistance, merge nothing")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.extracted.is_file():
            raise MergeError(f"no file {args.extracted}")
        text, groups = merge(args.extracted.read_text(), devices=not args.diodes_only)
    except MergeError as error:
        print(f"Error: {args.extracted}: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    what = "kit diodes' series resistance set" if args.diodes_only else "parallel devices merged"
    args.out.write_text(f"* generated by nildar.merge from {args.extracted}: {what}\n" + text)
    print(f"{args.out}: {groups} device instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
