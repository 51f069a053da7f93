"""A macro's Verilog blackbox as Icarus reads it, held against the pins of its LEF."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from nildar import lef

PORT = re.compile(r'^\s*\.port_info\s+(\d+)\s+/(\w+)\s+(\d+)\s+"([^"]+)";', re.M)
SCOPE = re.compile(r'^\S+\s+\.scope module, "([^"]+)"', re.M)
# what a pin's DIRECTION in the LEF must be in Verilog (Magic writes none unless a port's class is set)
DIRECTIONS = {"INPUT": "INPUT", "OUTPUT": "OUTPUT", "INOUT": "INOUT"}


class ViewError(Exception):
    """The blackbox cannot be read, or does not match the LEF."""


def icarus_ports(path):
    """[(name, direction, width)] of the one module in a Verilog file, in order, as Icarus elaborates it."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such file")
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "view.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(output), str(path)],
                              capture_output=True, text=True)
        messages = (done.stdout + done.stderr).strip()
        if done.returncode != 0 or messages:
            raise ViewError(f"{path}: Icarus refuses it: {messages or f'exit {done.returncode}'}")
        text = output.read_text()
    modules = SCOPE.findall(text)
    if len(modules) != 1:
        raise ViewError(f"{path}: {len(modules)} modules; a blackbox holds one")
    ports = sorted((int(k), name, direction, int(width)) for k, direction, width, name in PORT.findall(text))
    if not ports or [p[0] for p in ports] != list(range(len(ports))):
        raise ViewError(f"{path}: Icarus lists no ports in order for module {modules[0]}")
    return modules[0], [(name, direction, width) for _, name, direction, width in ports]


def mismatches(module, ports, macro, pins):
    """Every way the blackbox differs from the LEF macro's pins: name, order, width, direction."""
    found = []
    if module != macro:
        found.append(f"module {module} is not the macro {macro}")
    names, lef_names = [p[0] for p in ports], [pin.name for pin in pins]
    if names != lef_names:
        found.append(f"ports {' '.join(names)} differ from the LEF's pins {' '.join(lef_names)}")
    by_name = {pin.name: pin for pin in pins}
    for name, direction, width in ports:
        if width != 1:
            found.append(f"port {name} is {width} bits wide; a pin is one")
        pin = by_name.get(name)
        if pin is not None and pin.direction and DIRECTIONS.get(pin.direction) != direction:
            found.append(f"port {name} is {direction.lower()}, the LEF's pin {pin.direction}")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m nildar.verilog FILE.v FILE.lef MACRO", file=sys.stderr)
        return 2
    try:
        module, ports = icarus_ports(argv[0])
        _, pins = lef.read_macro(Path(argv[1]).read_text(), argv[2])
    except (ViewError, lef.LefError, OSError) as error:
        print(f"Error: verilog: {error}", file=sys.stderr)
        return 2
    found = mismatches(module, ports, argv[2], pins)
    for line in found:
        print(f"Error: verilog: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
