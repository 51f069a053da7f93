"""The reverse pulse's current split, from the plateau rows that benches/reverse.sp writes."""
import argparse
import re
import sys

import numpy as np

CLAMP_CHANNEL = re.compile(r"^i\(@m\.xcl\..*\[id\]\)$")
PORTS = {"clamp": "i(vcl)", "driver": "i(vdrv)", "detector": "i(vdet)", "diode": "i(vrd)", "macro": "i(vmacro)"}
SUM_TOLERANCE = 0.01


class ReverseError(Exception):
    """The raw file cannot give the split."""


def read_raw(path):
    """Read a binary ngspice raw file of one real plot. Returns {vector name: array}."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise ReverseError(f"{path}: cannot read the raw file ({error.strerror})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ReverseError(f"{path}: no 'Binary:' section (the bench writes a binary raw file)")
    try:
        header = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise ReverseError(f"{path}: the header is not text") from None
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith("\t"):
            parts = line.split("\t")
            if len(parts) < 4:
                raise ReverseError(f"{path}: a variable line is garbled: {line!r}")
            names.append(parts[2])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        in_variables = key.strip() == "Variables"
    if "complex" in fields.get("Flags", ""):
        raise ReverseError(f"{path}: the plot is complex; a transient's is real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ReverseError(f"{path}: the header gives no variable or point count") from None
    if count != len(names) or count < 2:
        raise ReverseError(f"{path}: the header counts {count} variables and lists {len(names)}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise ReverseError(f"{path}: {len(body)} bytes of data; {points} points of {count} variables need {count * points * 8}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ReverseError(f"{path}: the data holds nan or inf")
    return {name: table[:, k] for k, name in enumerate(names)}


def plateau_mean(t, y):
    """Time-weighted mean of y over the whole of t (trapezoids)."""
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def split(vectors):
    """Plateau currents in A, each positive from VSS to VDD: clamp, channel, junction, driver,
    detector, diode and macro.

    The bench drives VSS above VDD and writes the plateau's rows of every saved vector as a binary
    ngspice raw file. Each leaf's VDD port sits behind its own 0 V source (Vcl, Vdrv, Vdet, Vrd), and the
    kit's BSIM4 saves the channel current of every device as [id] (its magnitude in either
    direction), while its junction currents are not served in a transient. So, time-averaged over
    the plateau, with every current counted positive from VSS to VDD:

        clamp    = -i(vcl)
        channel  = sum of [id] over the clamp's devices (every vector i(@m.xcl.*[id]))
        junction = clamp - channel
        driver   = -i(vdrv),  detector = -i(vdet),  diode = -i(vrd),  macro = -i(vmacro)

    The fingers are summed by name, so a renumbered extraction and the schematic's one device
    (m = 300) read alike. The four cells must add up to the macro's current.
    """
    t = vectors.get("time")
    if t is None:
        raise ReverseError("no time vector: the raw file is not a transient's")
    if len(t) < 3 or np.any(np.diff(t) <= 0):
        raise ReverseError(f"the plateau needs at least 3 rows in rising time ({len(t)} given)")
    missing = [name for name in PORTS.values() if name not in vectors]
    if missing:
        raise ReverseError(f"no vector {', '.join(missing)}: the bench's sense sources are Vcl, Vdrv, Vdet, Vrd and Vmacro")
    channels = [name for name in vectors if CLAMP_CHANNEL.match(name)]
    if not channels:
        raise ReverseError("no i(@m.xcl.*[id]) vector: the clamp's device currents were not saved (.options savecurrents)")
    currents = {cell: -plateau_mean(t, vectors[name]) for cell, name in PORTS.items()}
    currents["channel"] = sum(plateau_mean(t, vectors[name]) for name in channels)
    currents["junction"] = currents["clamp"] - currents["channel"]
    cells = currents["clamp"] + currents["driver"] + currents["detector"] + currents["diode"]
    if currents["macro"] <= 0:
        raise ReverseError(f"the macro carries {currents['macro']:g} A from VSS to VDD: the pulse is not a reverse one")
    if abs(cells - currents["macro"]) > SUM_TOLERANCE * currents["macro"]:
        raise ReverseError(f"the cells carry {cells:g} A and the macro {currents['macro']:g} A: the sense sources do not add up")
    return currents


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nildar.reverse", description=__doc__.split("\n")[0])
    parser.add_argument("raw", help="reverse_plateau.raw, written by benches/reverse.sp")
    args = parser.parse_args(argv)
    try:
        currents = split(read_raw(args.raw))
    except ReverseError as error:
        print(f"Error: reverse: {error}", file=sys.stderr)
        return 2
    for name, value in figures(currents).items():
        print(f"{name} = {value:.6g}")
    return 0


def figures(currents):
    """The split as printed: each current in A and its share of the macro's in %."""
    macro = currents["macro"]
    out = {"i_macro_a": macro}
    for name in ("clamp", "channel", "junction", "driver", "detector", "diode"):
        label = f"clamp_{name}" if name in ("channel", "junction") else name
        out[f"i_{label}_a"] = currents[name]
        out[f"{label}_pct"] = 100 * currents[name] / macro
    return out


if __name__ == "__main__":
    sys.exit(main())
