#!/usr/bin/env python3
"""Command bench `startup`: the DAC reference current of bias_sf from a supply ramp.

The reference is self-biased (a PTAT core with its own start-up), so we watch it power up.
A copy of the macro puts a 0 V source in series with bias_sf's viref pin, which carries the
whole reference current into the DAC. The transient starts with every node at 0 V (uic),
VDD ramps from 0 to the corner's supply in 10 us, and the 10 uA bias and the trim pins
(code 16) follow VDD. The run then holds the supply for 50 us.

Prints iref_ua (mean over the last microsecond, the held value), settle_err_pct (the current
5 us after VDD passes 1.62 V against the held value) and t_settle_us (the last time after
the ramp's end at which the current is 1 % away from the held value; 0 when it never is).
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from probe_macro import NetlistError, ports, renamed_copy  # noqa: E402
from tester.bench import BenchError, deck, fixture, run_main  # noqa: E402
from tester.measure import MeasureError  # noqa: E402
from tester.raw import find_plot, read_raw  # noqa: E402

CODE = 16
RAMP = 10e-6
HOLD = 50e-6
V_START = 1.62          # the lowest supply of the specification
AFTER = 5e-6
CELL, PIN = "bias_sf", "viref"
TOP, TOP_COPY = "semlina", "semlina_startup"
PROBE = "vprobe_iref"


def macro_copy(macro_text, cell_text):
    index = [p.lower() for p in ports(cell_text, CELL)].index(PIN)

    def probe(words, low):
        net = words[1 + index]
        words[1 + index] = f"{net}_ref"
        return [" ".join(words), f"{PROBE} {net}_ref {net} 0"]

    out, count = renamed_copy(macro_text, TOP, TOP_COPY, CELL, probe)
    if count != 1:
        raise BenchError(f"{TOP} holds {count} instances of {CELL}, not one")
    return out


def ramped(lines, vdd):
    """The fixture with the supply ramped and the bias and trim pins following it."""
    out = []
    for line in lines:
        name = line.split()[0].lower() if line.split() else ""
        if name == "vvdd":
            out.append(f"vvdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})")
        elif name == "ibias":
            out.append(f"bibias vdd ibias i='10u*v(vdd)/{vdd:g}'")
        elif name.startswith("vtrim"):
            words = line.split()
            level = "1" if words[3] == "{vdd}" else "0"
            out.append(f"e{name[1:]} {words[1]} 0 vdd 0 {level}")
        else:
            out.append(line)
    return out


def body(bench, run):
    try:
        copy = macro_copy(bench.macro.read_text(), bench.netlist.read_text())
    except (NetlistError, ValueError) as exc:
        raise BenchError(str(exc)) from None
    copies = bench.dir / "startup_macro.spice"
    copies.write_text(f"* the macro with a probe in {CELL}'s {PIN}\n" + "\n".join(copy) + "\n")

    stop = RAMP + HOLD
    branch = f"i(v.xdut.{PROBE})"
    lines = ramped(fixture(CODE, top=TOP_COPY, ac=False), bench.vdd) + [
        f".save {branch} v(vdd)",
        ".options method=trap",
        f".tran 20n {stop:g} uic",
    ]
    text = deck(f"semlina startup: reference current from a supply ramp to {bench.vdd:g} V",
                bench.header, bench.netlist, lines, copies)
    plot = find_plot(read_raw(run(text, bench.dir, "ramp")), "Transient Analysis")
    t = np.asarray(plot.scale, dtype=float)
    for name in (branch, f"v.xdut.{PROBE}#branch"):
        try:
            current = np.asarray(plot[name], dtype=float)
            break
        except KeyError as exc:
            missing = exc
    else:
        raise BenchError(str(missing))
    if not np.all(np.isfinite(current)):
        raise MeasureError("the reference current holds NaN or infinite values")

    held = float(np.mean(current[t >= stop - 1e-6]))
    if held <= 0:
        raise MeasureError(f"the held reference current is {held:.3g} A: the reference is off")
    t_check = RAMP * V_START / bench.vdd + AFTER
    err = 100 * (float(np.interp(t_check, t, current)) / held - 1)
    away = np.nonzero(np.abs(current / held - 1) > 0.01)[0]
    t_settle = max(0.0, float(t[away[-1]]) - RAMP) if len(away) else 0.0
    notes = [f"reference current at corner {bench.corner}: {bench.vdd:g} V, {bench.temp:g} C; "
             f"ramp {RAMP * 1e6:g} us, checked at {t_check * 1e6:.2f} us, held to {stop * 1e6:g} us"]
    return [("iref_ua", held * 1e6), ("settle_err_pct", err), ("t_settle_us", t_settle * 1e6)], notes


def main(env=None, run=None, macro=None):
    return run_main("startup", body, env, run, macro)


if __name__ == "__main__":
    sys.exit(main())
