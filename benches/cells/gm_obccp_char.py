#!/usr/bin/env python3
"""Characterise one gm_obccp cell; prints the tables of doc/cells/gm_obccp.md.

Usage: python3 benches/cells/gm_obccp_char.py [CORNER ...]   (default: all four)
       python3 benches/cells/gm_obccp_char.py --offset   (output offset shares at tt)
       python3 benches/cells/gm_obccp_char.py --fvf [NETLIST]   (input follower loop, four corners)

The cell is driven as in the macro: bias diodes like those of bias_sf and trim_dac (vbp
from 4 uA in a pfet_01v8_lvt W=16 L=8, vshp from I_DAC in a pfet_01v8_lvt W=96 L=15, vshn
from I_DAC in an nfet_01v8 W=1 L=8, I_DAC = (42 + code) x 75 nA), inputs at 0.9 V common
mode, both outputs held at 0.9 V by sources that read the output currents, the
PMOS loads off (their gates at vdd) so that the sources read the controlled pair alone.
G is the transconductance into a floating capacitor: (I(outp) - I(outn)) / 2 per volt of
inp - inn (design review SR-2).

--offset splits the macro's differential output offset by device group. The kit draws
mismatch as a threshold shift of each transistor (sigma = A / sqrt(W L)) and a relative
error of each poly resistor (body and head), so the offset is linear in those draws: each
transistor gets a 0 V source in series with its gate, each shifter resistor one in series
with its body, and `tf` gives the output's sensitivity to each source at the offset
bench's operating point (tt, code 16, inputs at 0.9 V through 1 kOhm). A group's share is
the root sum of squares of sensitivity times sigma over its devices in all four cells.
bias_sf and trim_dac feed the four cells alike and are not split. G3 and G4 share the
gm_dual's front end, whose own error leaves the output at DC, so its followers and shifters
show a small share there.

--fvf reads the flipped-voltage-follower loop (MA1, MA2 with MFA; MB1, MB2 with MFB) from
its closed-loop response: |v(sa) / v(inp)| from 100 kHz to 5 GHz with the inputs driven by
ideal sources. A peak over the low-frequency value, and the peak of fa, say how well the
loop is damped (for a two-pole loop, no peak means about 65 deg of phase margin, +2.3 dB
about 45 deg and +5.7 dB about 30 deg). NETLIST, when given, replaces
build/netlist/gm_obccp.spice (for an extracted cell from `signoff extract`).
"""
import os
import re
import sys
from pathlib import Path

import numpy as np
from concurrent.futures import ThreadPoolExecutor
from kit import models, run, values, scratch, CORNERS, NETLIST, ROOT

IU = 75e-9


def bench(corner, vdd=None, body="", cell=None):
    process, cvdd, temp, res, cap = CORNERS[corner]
    vdd = cvdd if vdd is None else vdd
    return f"""* gm_obccp characterisation at {corner}
{models(process, res, cap)}
.temp {temp}
.include {cell or NETLIST / 'gm_obccp.spice'}
vdd vdd 0 {vdd}
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
ibp vbp 0 4u
XDS vshp vshp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=15 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 m=1
ish vshp 0 {58 * IU}
XDN vshn vshn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
isn vdd vshn {58 * IU}
vcmc vcmc 0 {vdd}
vip inp 0 dc 0.9 ac 0.5
bin inn 0 v=1.8-v(inp)
vop outp 0 0.9
von outn 0 0.9
x1 inp inn outp outn vshp vshn vcmc 0 vbp vdd 0 gm_obccp
.control
{body}
.endc
.end
"""


def stack(corner):
    body = """op
let vsa = v(x1.sa)
let vfa = v(x1.fa)
let vh1 = v(x1.h1)
let vg1 = v(x1.g1)
let vsh = v(x1.g1) - v(x1.sa)
let i0 = -i(vop)
let idd = -i(vdd)
print vsa vfa vh1 vg1 vsh i0 idd"""
    return values(run(bench(corner, body=body), scratch("stack")))


def sweep(corner, code=16):
    cur = (42 + code) * IU
    body = f"""alter ish dc = {cur}
alter isn dc = {cur}
dc vip 0.75 1.05 0.002
let id = (i(vop) - i(von))/2
let vid = v(inp) - v(inn)
wrdata out.txt vid id"""
    folder = scratch("dc")
    run(bench(corner, body=body), folder)
    d = np.loadtxt(folder / "out.txt")
    v, i = d[:, 1], d[:, 3]
    keep = abs(v) < 0.15
    p = np.polyfit(v[keep], i[keep], 5)
    return p[4], p[2]  # G1, G3


def codes(corner, vdd=None):
    body = "\n".join(f"""alter ish dc = {(42 + c) * IU}
alter isn dc = {(42 + c) * IU}
dc vip 0.899 0.901 0.002
let g_{c} = ((i(vop)[1]-i(von)[1]) - (i(vop)[0]-i(von)[0]))/2/0.004
print g_{c}""" for c in range(32))
    got = values(run(bench(corner, vdd=vdd, body=body), scratch("codes")))
    return np.array([got[f"g_{c}"] for c in range(32)])


def phase(corner):
    body = """ac dec 1 1k 1meg
let g = (i(vop) - i(von))/2
let ph = 180/pi*cph(g)
let ph_1k = ph[0]
let ph_1m = ph[3]
let excess_deg = ph_1m - ph_1k
print ph_1k ph_1m excess_deg"""
    return values(run(bench(corner, body=body), scratch("ac")))["excess_deg"]


def fvf(corner, netlist=None):
    """Closed-loop response of the inp follower: (gain at 100 kHz, peak in dB, its frequency,
    -3 dB frequency or None above 5 GHz, peak of |v(fa)/v(inp)|)."""
    body = """ac dec 40 100k 5g
let h = v(x1.sa)/v(inp)
let hf = v(x1.fa)/v(inp)
wrdata out.txt h hf"""
    folder = scratch("fvf")
    run(bench(corner, body=body, cell=netlist and Path(netlist).resolve()), folder)
    d = np.loadtxt(folder / "out.txt")
    f, h, hf = d[:, 0], np.hypot(d[:, 1], d[:, 2]), np.hypot(d[:, 4], d[:, 5])
    low = np.nonzero(h < h[0] / np.sqrt(2))[0]
    return h[0], 20 * np.log10(h.max() / h[0]), f[h.argmax()], (f[low[0]] if len(low) else None), hf.max()


def fvf_table(netlist=None):
    out = ["| corner | v(sa)/v(inp) at 100 kHz | peak (dB) | at (MHz) | -3 dB (MHz) | peak of v(fa)/v(inp) |",
           "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        h0, pk, fpk, f3, hf = fvf(corner, netlist)
        f3_text = f"{f3 / 1e6:.0f}" if f3 else "above 5000"
        out.append(f"| {corner} | {h0:.3f} | {pk:+.2f} | {fpk / 1e6:.0f} | {f3_text} | {hf:.2f} |")
    return "\n".join(out)


def report(corner):
    s = stack(corner)
    g1, g3 = sweep(corner)
    g1_0, g3_0 = sweep(corner, 0)
    g = codes(corner)
    lo, hi = (codes(corner, vdd) for vdd in (1.62, 1.98))
    ph = phase(corner)
    steps = 100 * np.diff(g) / g[16]
    out = [f"### {corner} ({' '.join(map(str, CORNERS[corner][:3]))} C, res {CORNERS[corner][3]}, cap {CORNERS[corner][4]})", ""]
    out += ["Stack at code 16 (DR-1, DR-4): inputs 0.9 V, outputs 0.9 V.", "",
            "| node | V |", "|---|---|",
            f"| sa (follower source, ME2 source) | {s['vsa']:.3f} |",
            f"| fa (FVF drain, MFA gate) | {s['vfa']:.3f} |",
            f"| h1 (MD1 gate and drain) | {s['vh1']:.3f} |",
            f"| g1 (ME1 gate) | {s['vg1']:.3f} |",
            f"| Vsh = g1 - sa | {s['vsh']:.3f} |", "",
            f"ME quiescent current I0 = {s['i0'] * 1e6:.2f} uA; cell supply current {s['idd'] * 1e6 - 8.1 + 2 * s['i0'] * 1e6:.1f} uA "
            f"(the bench's reference diodes, 8.1 uA, taken off; the two loads' I0 added).", "",
            f"DC sweep at code 16: G1 = {g1 * 1e6:.2f} uS, G3/G1 = {g3 / g1:.3f} V^-2, "
            f"HD3 at 0.118 V peak = {20 * np.log10(abs(g3 / g1) * 0.118 ** 2 / 4):.1f} dBc, at 17 mV = "
            f"{20 * np.log10(abs(g3 / g1) * 0.017 ** 2 / 4):.1f} dBc.",
            f"At code 0 (lowest Vb): G1 = {g1_0 * 1e6:.2f} uS, G3/G1 = {g3_0 / g1_0:.3f} V^-2, HD3 at 0.118 V = "
            f"{20 * np.log10(abs(g3_0 / g1_0) * 0.118 ** 2 / 4):.1f} dBc.", "",
            f"Trim law (DR-2, DR-3): G(0) / G(16) / G(31) = {g[0] * 1e6:.2f} / {g[16] * 1e6:.2f} / {g[31] * 1e6:.2f} uS; "
            f"span -{100 * (1 - g[0] / g[16]):.1f} / +{100 * (g[31] / g[16] - 1):.1f} %, steps {steps.min():.2f} to {steps.max():.2f} % of G(16).", "",
            f"Supply (DR-8), code 16: G at 1.62 / 1.98 V against the corner's own: "
            f"{100 * (lo[16] / g[16] - 1):+.2f} / {100 * (hi[16] / g[16] - 1):+.2f} %.", "",
            f"Excess phase of G at 1 MHz (DR-5, DR-11): {ph:.2f} deg.", ""]
    if corner == "tt":
        out += ["32-code table at tt (G in uS):", "", "| code | G | code | G | code | G | code | G |", "|---|---|---|---|---|---|---|---|"]
        for r in range(8):
            out.append("| " + " | ".join(f"{c} | {g[c] * 1e6:.3f}" for c in (r, r + 8, r + 16, r + 24)) + " |")
        out.append("")
    return "\n".join(out)


TRANSCONDUCTORS = ("gm_obccp", "gm_dual")
GROUPS = [
    ("followers MA1, MA2, MB1, MB2", TRANSCONDUCTORS, ("MA1", "MA2", "MB1", "MB2")),
    ("follower sources MPA, MPB", TRANSCONDUCTORS, ("MPA", "MPB")),
    ("FVF feedback MFA, MFB", TRANSCONDUCTORS, ("MFA", "MFB")),
    ("shifter sources MS1P, MS2P", TRANSCONDUCTORS, ("MS1P", "MS2P")),
    ("shifter resistors R1A, R1B, R2A, R2B", TRANSCONDUCTORS, ("R1A", "R1B", "R2A", "R2B")),
    ("shifter sinks MS1N, MS2N", TRANSCONDUCTORS, ("MS1N", "MS2N")),
    ("I_f sources MF1, MF2", TRANSCONDUCTORS, ("MF1", "MF2")),
    ("shifter diodes MD1, MD2", TRANSCONDUCTORS, ("MD1", "MD2")),
    ("controlled pairs ME1 to ME4", TRANSCONDUCTORS, ("ME1", "ME2", "ME3", "ME4")),
    ("loads ML1 to ML4", TRANSCONDUCTORS, ("ML1", "ML2", "ML3", "ML4")),
    ("cmfb_amp (both)", ("cmfb_amp",), None),
    ("out_buf", ("out_buf",), None),
]
INSTANCES = {"gm_obccp": ("xg1", "xg2"), "gm_dual": ("xg34",), "cmfb_amp": ("xcmx", "xcmy"),
             "out_buf": ("xbuf",)}
LEAVES = ("gm_obccp", "gm_dual", "cmfb_amp", "bias_sf", "trim_dac", "out_buf")
MOS = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np]fet_\w+) (.*)$")
RES = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) sky130_fd_pr__res_high_po_0p35 (.*)$")


def matching(name):
    text = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    return float(re.search(rf"sw_mm_{name}\s*=\s*([-+0-9.e]+)", text)[1])


def resistor_sigma(length):
    """Sigma of a res_high_po_0p35 of this length, in ohm, and its nominal value (tt)."""
    weff = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
    body = 325.0 * (length + 0.247) / weff
    head = 345.8312 / (weff + 0.1558)
    sigma = np.hypot(matching("sky130_fd_pr__res_high_po") / np.sqrt(0.35 * length) * body,
                     matching("sky130_fd_pr__res_generic_po_head") / np.sqrt(0.35) * head)
    return sigma, body + head


def probed(cell):
    """The cell's netlist with a 0 V probe source at each gate and resistor; {device: (kind, sigma)}."""
    lines, sigmas = [], {}
    for line in (NETLIST / f"{cell}.spice").read_text().replace("\n+", " ").split("\n"):
        mos, res = MOS.match(line), RES.match(line)
        if cell in INSTANCES and mos:
            name, d, g, s, b, model, rest = mos.groups()
            w = float(re.search(r"\bW=([0-9.]+)", rest)[1])
            length = float(re.search(r"\bL=([0-9.]+)", rest)[1])
            lines += [f"X{name} {d} q_{name} {s} {b} sky130_fd_pr__{model} {rest}", f"vq_{name} q_{name} {g} 0"]
            sigmas[name] = ("vth", matching(f"vth0_sky130_fd_pr__{model}") / np.sqrt(w * length))
        elif cell in INSTANCES and res:
            name, a, b, sub, rest = res.groups()
            sigma, _ = resistor_sigma(float(re.search(r"\bL=([0-9.]+)", rest)[1]))
            lines += [f"X{name} {a} q_{name} {sub} sky130_fd_pr__res_high_po_0p35 {rest}", f"vq_{name} q_{name} {b} 0"]
            sigmas[name] = ("res", sigma)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", sigmas


def offset_shares():
    process, vdd, temp, res, cap = CORNERS["tt"]
    folder = scratch("shares")
    sigmas = {}
    for cell in LEAVES:
        text, sigmas[cell] = probed(cell)
        (folder / f"{cell}.spice").write_text(text)
    head = f"""* gm_obccp offset shares at tt, code 16
{models(process, res, cap)}
.temp {temp}
.param vdd={vdd}
""" + "".join(f".include {folder}/{c}.spice\n" for c in LEAVES) + f"""\
.param code=16
.include {ROOT}/spice/semlina.spice
.include {ROOT}/benches/fixture.inc
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 semlina
.control
op
let xcm_err = 1e3*((v(xdut.xp)+v(xdut.xn))/2 - v(xdut.vcm))
print xcm_err
"""
    probes = [(cell, x, name) for cell in INSTANCES for name in sigmas[cell] for x in INSTANCES[cell]]
    blocks = []
    for n, (cell, x, name) in enumerate(probes):
        blocks.append(f"tf v(outp,outn) v.xdut.{x}.vq_{name}\nlet s{n} = transfer_function\nprint s{n}")
        if sigmas[cell][name][0] == "res":
            blocks.append(f"op\nlet i{n} = i(v.xdut.{x}.vq_{name})\nprint i{n}")

    def part(k):
        body = "\n".join(blocks[k::3])
        return values(run(head + body + "\n.endc\n.end\n", folder / f"part{k}"))

    got = {}
    with ThreadPoolExecutor(3) as pool:
        for part_values in pool.map(part, range(3)):
            got.update(part_values)
    if abs(got["xcm_err"]) > 20:
        raise RuntimeError(f"integrator common mode {got['xcm_err']:.1f} mV off vcm: wrong operating point")
    share = {}
    for n, (cell, x, name) in enumerate(probes):
        kind, sigma = sigmas[cell][name]
        volts = sigma if kind == "vth" else sigma * abs(got[f"i{n}"])
        share[(cell, name)] = share.get((cell, name), 0.0) + (got[f"s{n}"] * volts) ** 2
    rows = []
    for label, cells, names in GROUPS:
        rows.append((label, np.sqrt(sum(share[(cell, d)] for cell in cells
                                        for d in (names or sigmas[cell].keys()) if (cell, d) in share))))
    total = np.sqrt(sum(v ** 2 for _, v in rows))
    by_cell = [(f"of which in {cell} ({', '.join(INSTANCES[cell])})",
                np.sqrt(sum(v for (c, _), v in share.items() if c == cell))) for cell in TRANSCONDUCTORS]
    out = ["| group | sigma at the output (mV) | share of the variance (%) |", "|---|---|---|"]
    out += [f"| {label} | {v * 1e3:.2f} | {100 * v ** 2 / total ** 2:.1f} |" for label, v in rows + by_cell]
    out += [f"| all | {total * 1e3:.2f} | 100 |", "",
            "Device sigmas: " + ", ".join(f"{d} {s[1] * (1e3 if s[0] == 'vth' else 1):.2f} {'mV' if s[0] == 'vth' else 'ohm'}"
                                          for d, s in sigmas["gm_obccp"].items()) + "."]
    return "\n".join(out)


if __name__ == "__main__":
    if sys.argv[1:] == ["--offset"]:
        print(offset_shares())
        sys.exit()
    if sys.argv[1:2] == ["--fvf"]:
        if len(sys.argv) > 3:
            sys.exit("usage: gm_obccp_char.py --fvf [NETLIST]")
        print(fvf_table(sys.argv[2] if len(sys.argv) == 3 else None))
        sys.exit()
    names = sys.argv[1:] or list(CORNERS)
    with ThreadPoolExecutor(2) as pool:
        for text in pool.map(report, names):
            print(text)
