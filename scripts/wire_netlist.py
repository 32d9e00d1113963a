"""Writes the simulation copy of a leaf cell: its subcircuit with the estimated wire loads.

build/wire/CELL.spice is spice/CELL.spice with one capacitor to VSS for each line of
spice/wire/CELL.loads, placed just before .ends. The leaf file stays free of them, since
LVS reads it and a wire capacitor has no device in the layout.

A load list has one net a line: the net, its capacitance to VSS in fF, and a short reason.
Lines starting with # are comments. The loads are estimated at 0.1 fF per um of Metal1 or
Metal2 plus 0.5 fF per contact group (the contacts where the net lands on one device
terminal, all fingers together). A node that only joins two stacked devices of one width
shares their diffusion and has no contacts; it gets 0.2 fF.

A net that the cell does not have, a net of the cell left out (the supplies VDD and VSS
excepted), a net listed twice, or a value that is not a positive number stops the script
with an error, so a list cannot drift away from its cell unseen.

Usage: python3 scripts/wire_netlist.py CELL [CELL ...]   (from the project's root)
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
LOADS = SPICE / "wire"
OUT = ROOT / "build" / "wire"

SUPPLIES = {"vdd", "vss"}
_INLINE = re.compile(r"\s[;$]")

# Nodes each element letter has before its value or model; X has all but its last token.
_NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3}


class WireError(Exception):
    pass


def logical_lines(text):
    """Joins '+' continuation lines and drops comments (*, and ; or $ after a blank) and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = _INLINE.split(raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_nets(text, cell):
    """Ports and internal nets of subcircuit CELL, lower case."""
    nets = set()
    inside = False
    for line in logical_lines(text):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if len(tokens) > 1 and tokens[1].lower() == cell.lower():
                inside = True
                nets.update(t.lower() for t in tokens[2:] if "=" not in t)
            continue
        if not inside:
            continue
        if word.startswith(".ends"):
            return nets
        if word.startswith("."):
            continue
        fields = [t for t in tokens[1:] if "=" not in t]
        letter = word[0]
        if letter == "x":
            nets.update(t.lower() for t in fields[:-1])
        elif letter in _NODES:
            nets.update(t.lower() for t in fields[:_NODES[letter]])
        else:
            raise WireError(f"element {tokens[0]} of {cell}: unknown letter '{letter}'")
    raise WireError(f"no subcircuit {cell} with its .ends")


def read_loads(text, name):
    """[(net, fF, reason)] from a load list."""
    loads = []
    seen = set()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 2)
        if len(parts) < 3:
            raise WireError(f"{name}:{number}: want 'net fF reason', got '{line}'")
        net, value, reason = parts
        try:
            femto = float(value)
        except ValueError:
            raise WireError(f"{name}:{number}: '{value}' is not a number of fF") from None
        if not femto > 0:
            raise WireError(f"{name}:{number}: {value} fF is not a positive load")
        if net.lower() in seen:
            raise WireError(f"{name}:{number}: net {net} is listed twice")
        seen.add(net.lower())
        loads.append((net, femto, reason))
    if not loads:
        raise WireError(f"{name}: no loads")
    return loads


def wire_netlist(cell, leaf_text, loads_text, loads_name):
    """The simulation copy of CELL as text."""
    nets = cell_nets(leaf_text, cell)
    loads = read_loads(loads_text, loads_name)
    for net, _, _ in loads:
        if net.lower() not in nets:
            raise WireError(f"{loads_name}: {cell} has no net {net}")
    if "vss" not in nets:
        raise WireError(f"{cell} has no VSS port for its loads")
    missing = nets - {net.lower() for net, _, _ in loads} - SUPPLIES
    if missing:
        raise WireError(f"{loads_name}: no load on net(s) {', '.join(sorted(missing))} of {cell}")
    block = ["* WIRE LOADS (estimated)"]
    block += [f"Cwire_{net} {net} VSS {femto:g}f" for net, femto, _ in loads]
    out = []
    inside = False
    placed = False
    for line in leaf_text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            inside = True
        if inside and tokens and tokens[0].lower().startswith(".ends"):
            out += block
            inside = False
            placed = True
        out.append(line)
    if not placed:
        raise WireError(f"no .ends of {cell}")
    head = (f"* generated by scripts/wire_netlist.py from spice/{cell}.spice and "
            f"spice/wire/{cell}.loads; edit those, not this file")
    return head + "\n" + "\n".join(out) + "\n"


def main(cells):
    if not cells:
        sys.exit(__doc__.strip().splitlines()[-1])
    OUT.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        leaf = SPICE / f"{cell}.spice"
        loads = LOADS / f"{cell}.loads"
        try:
            text = wire_netlist(cell, leaf.read_text(), loads.read_text(), f"spice/wire/{cell}.loads")
        except (OSError, WireError) as error:
            sys.exit(f"wire_netlist: {error}")
        (OUT / f"{cell}.spice").write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
