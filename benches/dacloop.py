#!/usr/bin/env python3
"""Command bench `dacloop`: phase margin of the trim DAC's vshn copy loop in the macro.

The loop (vx, MNG, vgp, MPN, vshn, MNC, back to vx) lies inside trim_dac, so the bench
makes its own copies in the run folder: trim_dac from $SIGNOFF_NETLIST as
trim_dac_loopbreak, with MNG's gate moved to a new node vxb and a 0 V source vinj (AC 1)
from vx to vxb, and the macro from spice/semlina.spice as semlina_dacloop with that copy
in place of trim_dac.  MNG's gate draws no current, so T = -v(vx)/v(vxb) is the loop gain
and the DC path through vinj keeps the closed loop's operating point.  vshn carries what
it carries in the product: the sinks of the four transconductors, the bias block and the
macro's wire load.  The filter is closed, inputs at the common mode with no AC.

Prints pm_deg (worst of codes 0, 16 and 31) and, for each code, pm_cN, fu_cN_mhz and
t0_cN_db (loop gain at 1 kHz).
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from probe_macro import NetlistError, renamed_copy, subckt  # noqa: E402
from tester.bench import BenchError, deck, fixture, run_main  # noqa: E402
from tester.measure import db, gain_at, phase_margin  # noqa: E402
from tester.raw import find_plot, read_raw  # noqa: E402

CODES = (0, 16, 31)
DAC, DAC_COPY = "trim_dac", "trim_dac_loopbreak"
TOP, TOP_COPY = "semlina", "semlina_dacloop"


def is_mng(words):
    """MNG by topology, because extraction renumbers devices: the nfet from vgp with its gate on vx."""
    return (len(words) > 5 and words[0].startswith("x") and "nfet" in words[5]
            and words[1] == "vgp" and words[2] == "vx")


def loop_broken_dac(netlist_text):
    out, broken = [], False
    for line in subckt(netlist_text, DAC):
        words = line.split()
        name = words[0].lower() if words else ""
        if name == ".subckt":
            words[1] = DAC_COPY
        elif is_mng([w.lower() for w in words]):
            if broken:
                raise BenchError(f"two nfets in {DAC} have their gate on vx and drain on vgp")
            words[2] = "vxb"
            broken = True
        elif name == ".ends":
            out += ["vinj vxb vx dc 0 ac 1", f".ends {DAC_COPY}"]
            continue
        out.append(" ".join(words))
    if not broken:
        raise BenchError(f"no nfet in {DAC} with its gate on vx and drain on vgp (MNG)")
    return out


def macro_with_copy(macro_text):
    def swap(words, low):
        words[len(words) - 1 - low[::-1].index(DAC)] = DAC_COPY
        return [" ".join(words)]

    out, swapped = renamed_copy(macro_text, TOP, TOP_COPY, DAC, swap)
    if swapped != 1:
        raise BenchError(f"{TOP} holds {swapped} instances of {DAC}, not one")
    return out


def body(bench, run):
    try:
        lines = loop_broken_dac(bench.netlist.read_text()) + macro_with_copy(bench.macro.read_text())
    except NetlistError as exc:
        raise BenchError(str(exc)) from None
    copies = bench.dir / "dacloop_copies.spice"
    copies.write_text("* trim_dac opened at MNG's gate, and the macro around it\n" + "\n".join(lines) + "\n")

    figures, notes, worst = [], [], None
    for code in CODES:
        body_lines = fixture(code, top=TOP_COPY, ac=False) + [
            ".save v(xdut.xdac.vx) v(xdut.xdac.vxb)",
            ".ac dec 40 1k 1g",
        ]
        text = deck(f"semlina dacloop: vshn loop gain at code {code}", bench.header, bench.netlist,
                    body_lines, copies)
        plot = find_plot(read_raw(run(text, bench.dir, f"loop_code{code}")), "AC Analysis")
        loop = -plot["v(xdut.xdac.vx)"] / plot["v(xdut.xdac.vxb)"]
        fu, pm = phase_margin(plot.scale, loop)
        t0_db = float(db(gain_at(plot.scale, loop, 1e3)))
        figures += [(f"pm_c{code}", pm), (f"fu_c{code}_mhz", fu / 1e6), (f"t0_c{code}_db", t0_db)]
        notes.append(f"code {code}: unity gain at {fu / 1e6:.3f} MHz, phase margin {pm:.2f} deg, "
                     f"{t0_db:.1f} dB at 1 kHz")
        worst = pm if worst is None else min(worst, pm)
    notes.insert(0, f"vshn loop of trim_dac in the macro at corner {bench.corner}: "
                    f"{bench.vdd:g} V, {bench.temp:g} C")
    return [("pm_deg", worst)] + figures, notes


def main(env=None, run=None, macro=None):
    return run_main("dacloop", body, env, run, macro)


if __name__ == "__main__":
    sys.exit(main())
