#!/usr/bin/env python3
"""The DAC reference current of bias_sf against temperature, for doc/cells/bias_sf.md.

Usage: python3 benches/cells/bias_sf_temp.py [NETLIST]   (after `make netlist`)

The bench of bias_sf_iref.sp (10 uA into ibias, viref into a copy of the DAC's diode) at each
process with nominal R and C, at -40, 27 and 125 C and 1.8 V. Prints a markdown table of
I_ref and its ratio to the 27 C value.
"""
import sys
from pathlib import Path

from kit import models, run, scratch, values, NETLIST

HERE = Path(__file__).resolve().parent
TEMPS = (-40, 27, 125)


def main():
    netlist = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else NETLIST / "bias_sf.spice"
    bench = (HERE / "bias_sf_iref.sp").read_text().splitlines()
    body = "\n".join(line.replace("../../build/netlist/bias_sf.spice", str(netlist))
                     for line in bench[1:] if not line.startswith(".lib"))
    folder = scratch("bias_sf_temp")
    print("| process | I_ref -40 C (uA) | 27 C | 125 C | ratio -40 C | ratio 125 C | vcm 27 C (V) |")
    print("|---|---|---|---|---|---|---|")
    for process in ("tt", "ss", "ff"):
        got = {t: values(run(f"* bias_sf against temperature\n{models(process)}\n.temp {t}\n{body}\n",
                             folder / f"{process}_{t}")) for t in TEMPS}
        i = {t: got[t]["iref_ua"] for t in TEMPS}
        print(f"| {process} | {i[-40]:.3f} | {i[27]:.3f} | {i[125]:.3f} | {i[-40] / i[27]:.3f} "
              f"| {i[125] / i[27]:.3f} | {got[27]['vcm_v']:.3f} |")


if __name__ == "__main__":
    main()
