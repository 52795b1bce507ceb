#!/usr/bin/env python3
"""Probed copy of the macro for the common-mode loop bench (benches/cmloop.sp).

Usage: probe_macro.py MACRO CMFB_NETLIST OUT

Writes the top level of MACRO as subcircuit semlina_probed, with a 0 V source
between each cmfb_amp output and the net it drives: the output pin moves to
NET_drv and vprobe_NET runs from NET (load side) to NET_drv (driver side).  The
output pin is found by name (vcmc) in the cell's own port list, read from
CMFB_NETLIST.  The product macro carries no probes, because no ideal source may
stand between the IP's blocks.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tester.bench import logical_lines  # noqa: E402

TOP = "semlina"
PROBED = "semlina_probed"
CELL = "cmfb_amp"
OUTPUT = "vcmc"


class NetlistError(Exception):
    """The netlist lacks what the copy needs."""


def subckt(text, name):
    """The lines of subcircuit name, from .subckt to .ends."""
    out = None
    for line in logical_lines(text):
        words = line.split()
        low = [w.lower() for w in words]
        if out is None:
            if len(low) > 1 and low[0] == ".subckt" and low[1] == name.lower():
                out = [line]
        else:
            out.append(line)
            if low and low[0] == ".ends":
                return out
    raise NetlistError(f"no complete subcircuit {name}")


def ports(text, name):
    """Port names of subcircuit name."""
    head = subckt(text, name)[0].split()
    return [w for w in head[2:] if "=" not in w]


def instance_cell(words):
    """Subcircuit name of an x instance line (its last word without '=')."""
    nodes = [w for w in words[1:] if "=" not in w]
    return nodes[-1] if nodes else ""


def renamed_copy(text, name, new_name, cell, rewrite):
    """Subcircuit name as new_name, each instance of cell (a name, or a collection of names)
    replaced by rewrite(words, low), a list of lines; returns the lines and how many
    instances were rewritten."""
    cells = {cell} if isinstance(cell, str) else set(cell)
    out, count = [], 0
    for line in subckt(text, name):
        words = line.split()
        low = [w.lower() for w in words]
        if low and low[0] == ".subckt":
            words[1] = new_name
            out.append(" ".join(words))
        elif low and low[0].startswith("x") and instance_cell(low) in cells:
            out += rewrite(words, low)
            count += 1
        elif low and low[0] == ".ends":
            out.append(f".ends {new_name}")
        else:
            out.append(line)
    return out, count


def probed(macro_text, cell_text):
    cell_ports = [p.lower() for p in ports(cell_text, CELL)]
    if OUTPUT not in cell_ports:
        raise NetlistError(f"{CELL} has no port {OUTPUT}")
    index = cell_ports.index(OUTPUT)

    def probe(words, low):
        net = words[1 + index]
        words[1 + index] = f"{net}_drv"
        return [" ".join(words), f"vprobe_{net} {net} {net}_drv 0"]

    out, probes = renamed_copy(macro_text, TOP, PROBED, CELL, probe)
    if probes == 0:
        raise NetlistError(f"no {CELL} instance in {TOP}")
    return out


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    macro, cell, out = (Path(a) for a in argv)
    try:
        lines = probed(macro.read_text(), cell.read_text())
    except (OSError, NetlistError) as exc:
        sys.exit(f"probe_macro: {exc}")
    head = [f"* {PROBED}: {macro} with a 0 V probe at each {CELL} output (tools/probe_macro.py)"]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(head + lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
