#!/usr/bin/env python3
"""What DAC reference current the macro needs for 1.00 MHz over temperature (doc/notes/drift.md).

Usage: python3 benches/cells/ref_slope.py [--vcm V] [--ratio-hot R] [--ratio-cold R]
(after `make netlist layout`)

The reference is cut from viref inside a copy of bias_sf (MP1's drain goes to a spare node)
and a bench current source feeds viref instead. For each process, at the code the trim picks
there at 27 C, the -3 dB frequency is read against that current at -40, 27 and 125 C and
1.8 V; the current that gives 1.00 MHz at each temperature, over its value at 27 C, is the
shape the reference must have. Then, for a candidate shape (the ratios at 125 and -40 C), the
cutoff drift and the upward trim span at ss_hot and ff_hot. --vcm holds vcm at a bench
voltage (a reference that no longer sets the common mode). The drawn cells are the
extracted netlists of `signoff extract`.
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kit import models, run, scratch, NETLIST, ROOT

DRAWN = ("gm_obccp", "gm_dual", "cmfb_amp")
PROCESSES = {"tt": ("nom", "nom", 16), "ss": ("high", "high", 25), "ff": ("low", "low", 8)}
SWEEP = {-40: (1.0, 1.2, 1.4, 1.6, 1.8, 2.0), 27: (1.7, 1.8, 1.9, 2.0, 2.1, 2.2, 2.3, 2.4),
         125: (1.6, 1.9, 2.2, 2.5, 2.8, 3.1, 3.4, 3.8)}
PTAT_COLD, PTAT_HOT = 233.15 / 300.15, 398.15 / 300.15


def cells(folder):
    subprocess.run(["signoff", "extract", "signoff/semlina.toml", *DRAWN, "--to", str(folder)],
                   cwd=ROOT, check=True, capture_output=True)
    bias = (NETLIST / "bias_sf.spice").read_text()
    if "XMP1 viref vir" not in bias:
        sys.exit("bias_sf has no MP1 from vir into viref: this script needs updating")
    (folder / "bias_cut.spice").write_text(bias.replace("XMP1 viref vir", "XMP1 spare vir"))
    lines = [f".include {folder}/{c}.spice" for c in DRAWN]
    lines += [f".include {NETLIST}/{c}.spice" for c in ("trim_dac", "out_buf")]
    return "\n".join(lines + [f".include {folder}/bias_cut.spice"])


def cutoffs(folder, includes, process, temp, code, vdd, currents, vcm):
    res, cap, _ = PROCESSES[process]
    trims = "\n".join(f"vt{b} trim{b} 0 {vdd if code >> b & 1 else 0}" for b in range(5))
    hold = f"vhold xdut.vcm 0 {vcm}" if vcm else ""
    loop = " ".join(f"{i * 1e-6:.4g}" for i in currents)
    text = f"""* macro cutoff against the DAC reference current
{models(process, res, cap)}
.temp {temp}
.param vdd={vdd}
.options reltol=1e-4
{includes}
.include {ROOT}/spice/semlina.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
iref vdd xdut.viref 2u
{hold}
{trims}
vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180
rp sp inp 1k
rn sn inn 1k
cop outp 0 1p
con outn 0 1p
xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 semlina
.control
set num_threads=1
foreach ii {loop}
  alter @iref[dc] = $ii
  ac dec 50 100k 3meg
  let hdb = db(v(outp)-v(outn))
  let lim = hdb[0] - 3.0103
  meas ac fck when hdb=lim
  destroy
end
.endc
.end
"""
    out = run(text, folder / f"{process}_{temp:g}_{code}_{vdd:g}")
    fcs = [float(x) for x in re.findall(r"(?m)^fck\s*=\s*([-+0-9.eE]+)", out)]
    if len(fcs) != len(currents):
        sys.exit(f"{process} {temp} C code {code}: {len(fcs)} cutoffs for {len(currents)} currents")
    return np.array(currents), np.array(fcs) / 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vcm", type=float)
    parser.add_argument("--ratio-hot", type=float, default=PTAT_HOT)
    parser.add_argument("--ratio-cold", type=float, default=PTAT_COLD)
    args = parser.parse_args()
    folder = scratch("ref_slope")
    includes = cells(folder)

    jobs = [(p, t, PROCESSES[p][2], 1.8, SWEEP[t]) for p in PROCESSES for t in SWEEP]
    with ThreadPoolExecutor(3) as pool:
        curves = dict(zip([(p, t) for p, t, *_ in jobs],
                          pool.map(lambda j: cutoffs(folder, includes, *j, args.vcm), jobs)))

    print(f"vcm {'held at %g V' % args.vcm if args.vcm else 'from bias_sf'}; "
          f"candidate ratios {args.ratio_cold:.4f} at -40 C, {args.ratio_hot:.4f} at 125 C")
    print("| process, code | I for 1 MHz at 27 C (uA) | needed ratio -40 C | needed ratio 125 C "
          "| drift -40 C (%) | drift 125 C (%) |")
    print("|---|---|---|---|---|---|")
    base = {}
    for p in PROCESSES:
        if not all(fc[0] < 1000 < fc[-1] for (q, _), (_, fc) in curves.items() if q == p):
            sys.exit(f"{p}: 1.00 MHz lies outside a sweep: widen SWEEP")
        i27 = np.interp(1000, curves[p, 27][1], curves[p, 27][0])
        base[p] = i27
        need, drift = {}, {}
        for t, ratio in ((-40, args.ratio_cold), (125, args.ratio_hot)):
            current, fc = curves[p, t]
            need[t] = np.interp(1000, fc, current) / i27
            inside = current[0] <= ratio * i27 <= current[-1]
            drift[t] = f"{np.interp(ratio * i27, current, fc) / 10 - 100:+.1f}" if inside else "off the sweep"
        print(f"| {p}, {PROCESSES[p][2]} | {i27:.3f} | {need[-40]:.3f} | {need[125]:.3f} "
              f"| {drift[-40]} | {drift[125]} |")

    spans = [("ss_hot", "ss", 1.62), ("ff_hot", "ff", 1.98)]
    runs = [(p, 125, code, vdd, (args.ratio_hot * base[p],)) for _, p, vdd in spans for code in (16, 31)]
    with ThreadPoolExecutor(3) as pool:
        fcs = list(pool.map(lambda j: cutoffs(folder, includes, *j, args.vcm)[1][0], runs))
    for n, (corner, p, vdd) in enumerate(spans):
        print(f"{corner}: reference {args.ratio_hot * base[p]:.3f} uA, fc(16) {fcs[2 * n]:.1f} kHz, "
              f"fc(31) {fcs[2 * n + 1]:.1f} kHz, span up {100 * (fcs[2 * n + 1] / fcs[2 * n] - 1):.1f} %")


if __name__ == "__main__":
    main()
