#!/usr/bin/env python3
"""Operating point of the whole macro at code 16 at each corner, for the cell notes of
bias_sf and cmfb_amp (doc/cells/). Prints a markdown table.

Usage: python3 benches/cells/macro_op.py [CORNER ...]   (after `make netlist`)
Bench as the specification's: inputs at 0.9 V through 1 kOhm, 10 uA into ibias, 1 pF loads.
The operating point is taken at the end of a 40 us transient from a ramped supply, not from
an .op (tool notes: a failed .op falls back silently).
"""
import re
import sys
from kit import models, run, values, scratch, CORNERS, NETLIST, ROOT

PROBES = [
    ("vcm (V)", "v(xdut.vcm)"),
    ("X common mode (V)", "(v(xdut.xp)+v(xdut.xn))/2"),
    ("Y common mode (V)", "(v(xdut.yp)+v(xdut.yn))/2"),
    ("output common mode (V)", "(v(outp)+v(outn))/2"),
    ("vcmc of loop X (V)", "v(xdut.vcmx)"),
    ("I_ref into the DAC (uA)", "abs(1e6*@m.xdut.xbias.xmvi.msky130_fd_pr__nfet_01v8_lvt[id])"),
    ("I_DAC a shifter (uA)", "abs(1e6*@m.xdut.xg1.xms1p.msky130_fd_pr__pfet_01v8_lvt[id])"),
    ("I_f of MD (uA)", "abs(1e6*@m.xdut.xg1.xmd1.msky130_fd_pr__nfet_01v8_lvt[id])"),
    ("follower It (uA)", "abs(1e6*@m.xdut.xg1.xmpa.msky130_fd_pr__pfet_01v8_lvt[id])"),
    ("I0 of ME1 in G1 (uA)", "abs(1e6*@m.xdut.xg1.xme1.msky130_fd_pr__nfet_01v8_lvt[id])"),
    ("load ML1 of G1 (uA)", "abs(1e6*@m.xdut.xg1.xml1.msky130_fd_pr__pfet_01v8_lvt[id])"),
    ("replica 1.5 I0 (uA)", "abs(1e6*@m.xdut.xbias.xmre.msky130_fd_pr__nfet_01v8_lvt[id])"),
    ("CMFB X diode (uA)", "abs(2e6*@m.xdut.xcmx.xmd1.msky130_fd_pr__pfet_01v8_lvt[id])"),
    ("supply current (uA)", "-1e6*i(vdd)"),
]


def deck(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    lets = "\n".join(f"let p{n} = {expr}" for n, (_, expr) in enumerate(PROBES))
    prints = " ".join(f"p{n}" for n in range(len(PROBES)))
    return f"""* macro operating point at {corner}
{models(process, res, cap)}
.temp {temp}
.param vdd={vdd}
""" + "\n".join(f".include {NETLIST}/{c}.spice" for c in ("gm_obccp", "cmfb_amp", "bias_sf", "trim_dac", "out_buf")) + f"""
.include {ROOT}/spice/semlina.spice
vdd vdd 0 pwl(0 0 5u {vdd})
ib vdd ibias 10u
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 pwl(0 0 5u {vdd})
vsp sp 0 0.9
vsn sn 0 0.9
rp sp inp 1k
rn sn inn 1k
cop outp 0 1p
con outn 0 1p
xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 semlina
""" + "\n".join(f".save {w}" for w in sorted({w for _, e in PROBES for w in re.findall(r"@m\S+?\]", e)})) + f"""
.save all
.control
tran 50n 40u
{lets}
""" + "\n".join(f"meas tran q{n} find p{n} at=39.9u" for n in range(len(PROBES))) + f"""
.endc
.end
"""


if __name__ == "__main__":
    names = sys.argv[1:] or list(CORNERS)
    table = {c: values(run(deck(c), scratch("op"))) for c in names}
    print("| quantity | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for n, (label, _) in enumerate(PROBES):
        print(f"| {label} | " + " | ".join(f"{table[c][f'q{n}']:.3f}" for c in names) + " |")
