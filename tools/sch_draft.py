#!/usr/bin/env python3
"""Draft an xschem schematic from a device listing.

Usage: sch_draft.py LISTING OUT.sch

Writes a schematic in xschem's own format in which every device pin carries a
net label, so the drawing is a grid of labelled devices: xschem connects pins
by label name.  The schematic is then the cell's source and is edited in place;
this script only makes the first drawing.

Listing lines (';' starts the comment written beside the device):
  .cell NAME                       title of the cell
  .ports p1 p2 ...                 port order of the subcircuit
  .note text                       a line of header text
  Mname d g s b MODEL W=.. L=.. [nf=..] [mult=..] ; reason for the size
  Rname p m b MODEL L=.. [mult=..] ; reason         (res_high_po_0p35 ...)
  Cname c0 c1 MODEL W=.. L=.. [MF=..] ; reason      (cap_mim_m3_1)
"""
import sys

PINS = {  # pin offsets of the kit's symbols at rotation 0
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}
MOS_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


def main(listing, out):
    ports, notes, devices, cell = [], [], [], "cell"
    for raw in open(listing):
        line, _, comment = raw.partition(";")
        words = line.split()
        if not words:
            continue
        if words[0] == ".cell":
            cell = words[1]
        elif words[0] == ".ports":
            ports = words[1:]
        elif words[0] == ".note":
            notes.append(raw.strip()[6:])
        else:
            devices.append((words, comment.strip()))
    out_lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 "T {Drafted with tools/sch_draft.py (every pin carries a net label); this schematic is the "
                 "cell's source and is edited in place.} 0 -1000 0 0 0.3 0.3 {}"]
    y0 = -200 - 30 * len(notes)
    out_lines.append(f"T {{{cell}}} 0 {y0} 0 0 0.6 0.6 {{}}")
    for n, text in enumerate(notes):
        out_lines.append(f"T {{{text}}} 0 {y0 + 40 + 30 * n} 0 0 0.3 0.3 {{}}")
    for n, port in enumerate(ports):
        out_lines.append(f"C {{iopin.sym}} {-300} {n * 40} 0 0 {{name=p{n + 1} lab={port}}}")
    for n, (words, comment) in enumerate(devices):
        x, y = (n % 4) * 600, (n // 4) * 300
        name, model = words[0], None
        params = {k: v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        nets = [w for w in words[1:] if "=" not in w]
        model = nets.pop()
        if name[0] == "M":
            kind = "pmos" if model.startswith("pfet") else "nmos"
            pins = ["D", "G", "S", "B"]
            attrs = (f"name={name} W={params['W']} L={params['L']} nf={params.get('nf', 1)} "
                     f"mult={params.get('mult', 1)} {MOS_EXTRA} model={model} spiceprefix=X")
        elif name[0] == "R":
            kind, pins = "res", ["P", "M", "B"]
            attrs = f"name={name} L={params['L']} model={model} spiceprefix=X mult={params.get('mult', 1)}"
        elif name[0] == "C":
            kind, pins = "cap", ["c0", "c1"]
            attrs = f"name={name} W={params['W']} L={params['L']} MF={params.get('MF', 1)} model={model} spiceprefix=X"
        else:
            sys.exit(f"unknown device {name}")
        out_lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in zip(pins, nets):
            dx, dy = PINS[kind][pin]
            out_lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx < 0 else 0} {{name=l_{name}_{pin} sig_type=std_logic lab={net}}}")
        if comment:
            out_lines.append(f"T {{{comment}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    open(out, "w").write("\n".join(out_lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
