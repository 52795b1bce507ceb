#!/usr/bin/env python3
"""Command bench `follower`: closed-loop peaking of every flipped-voltage-follower loop.

We measure the loops inside a copy of the macro rather than on cells biased alone, so that
each loop sees exactly the macro's operating point at code 16: vbp, vshp and vshn from the
real bias and DAC, the loads on vcmx and vcmy from the running CMFB loops, the controlled
pairs' sources on sa and sb with their drains on the integrating nodes, and (for gm_dual)
both controlled pairs on one front end.  In the copy, every follower's gate moves to a new
node that a 0 V source (AC 1 in one loop a run) joins to the net it sat on, and the figure
is |v(source) / v(gate)| at its peak over its value at 100 kHz.  The ratio to the gate's own
voltage makes it the follower's closed-loop response whatever drives the gate (1 kOhm, an
integrating node or bias_sf's vcm diode).  A response that leads more than it lags has
right-half-plane poles; the bench then fails with no figure.

Followers are found by topology, because extraction renumbers devices: an nfet whose gate
is on the loop's input port, and a second nfet whose gate is on the first one's drain and
whose drain is on its source; diodes (bias_sf's vcm stack, drawn as units) take no part.  Prints peak_db (worst of all loops), peak_obccp_db,
peak_dual_db and peak_replica_db.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from probe_macro import NetlistError, instance_cell, renamed_copy, subckt  # noqa: E402
from tester.bench import BenchError, deck, fixture, run_main  # noqa: E402
from tester.measure import MeasureError, db, gain_at  # noqa: E402
from tester.raw import find_plot, read_raw  # noqa: E402

CODE = 16
F_LOW = 100e3
SWEEP = f".ac dec 50 {F_LOW:g} 5g"
TOP, TOP_COPY = "semlina", "semlina_follower"

# cell: (input ports of its follower loops, figure)
CELLS = {
    "gm_obccp": (("inp", "inn"), "peak_obccp_db"),
    "gm_dual": (("inp", "inn"), "peak_dual_db"),
    "bias_sf": (("vcm",), "peak_replica_db"),
}


def copy_name(cell):
    return f"{cell}_follower"


def is_nfet(words):
    return len(words) > 5 and words[0][0] in "xm" and "nfet" in words[5]


def find_loops(lines, ports):
    """{port: (followers, drain, source)} for each follower loop on an input port."""
    # a diode (gate on its own drain) is never a follower, nor its feedback device
    devices = [w for w in ([x.lower() for x in line.split()] for line in lines)
               if is_nfet(w) and w[1] != w[2]]
    loops = {}
    for words in devices:
        name, d, g, s = words[:4]
        if g not in ports:
            continue
        for top, bottom in ((d, s), (s, d)):
            fed = any(other[0] != name and other[2] == top and bottom in (other[1], other[3])
                      for other in devices)
            if fed:
                found = loops.setdefault(g, ([], top, bottom))
                if found[1:] != (top, bottom):
                    raise BenchError(f"followers on {g} sit in two loops ({found[1]}, {top})")
                found[0].append(name)
                break
    missing = [p for p in ports if p not in loops]
    if missing:
        raise BenchError(f"no follower loop found on {', '.join(missing)}")
    return loops


def opened_cell(netlist_text, cell, ports):
    """The cell as CELL_follower with each loop's gate moved to fvf_PORT behind vloop_PORT."""
    lines = subckt(netlist_text, cell)
    loops = find_loops(lines, ports)
    followers = {name: port for port, (names, _, _) in loops.items() for name in names}
    out = []
    for line in lines:
        words = line.split()
        low = words[0].lower() if words else ""
        if low == ".subckt":
            words[1] = copy_name(cell)
            out.append(" ".join(words + [f"ac_{p}=0" for p in ports]))
        elif low in followers:
            words[2] = f"fvf_{followers[low]}"
            out.append(" ".join(words))
        elif low == ".ends":
            out += [f"vloop_{p} fvf_{p} {p} dc 0 ac {{ac_{p}}}" for p in ports]
            out.append(f".ends {copy_name(cell)}")
        else:
            out.append(line)
    return out, loops


def macro_copy(macro_text):
    """The top level as semlina_follower with the opened cells; list of (instance, cell)."""
    instances = []

    def opened(words, low):
        cell = instance_cell(low)
        index = len(low) - 1 - low[::-1].index(cell)
        words[index] = copy_name(cell)
        instances.append((low[0], cell))
        return [" ".join(words + [f"ac_{p}={{ac_{low[0]}_{p}}}" for p in CELLS[cell][0]])]

    out, _ = renamed_copy(macro_text, TOP, TOP_COPY, CELLS, opened)
    for cell in CELLS:
        if cell not in (c for _, c in instances):
            raise BenchError(f"no instance of {cell} in {TOP}")
    params = [f"ac_{inst}_{p}=0" for inst, cell in instances for p in CELLS[cell][0]]
    out[0] += " " + " ".join(params)
    return out, instances


def peak(freq, h, name):
    if not np.all(np.isfinite(h)) or len(h) < 2:
        raise MeasureError(f"{name}: the response holds NaN or infinite values")
    low = gain_at(freq, h, F_LOW)
    if abs(low) <= 0:
        raise MeasureError(f"{name}: the response is zero at 100 kHz")

    # |H| of a pole pair is the same for damping z and -z, so a loop that oscillates can
    # show a small peak. Its phase tells them apart: a stable pair lags, one in the right
    # half-plane leads.
    phase = np.degrees(np.unwrap(np.angle(h / low)))
    lag, lead = -float(phase.min()), float(phase.max())
    if lead > lag:
        raise MeasureError(f"{name}: the response leads by up to {lead:.0f} deg and lags by only "
                           f"{lag:.0f} deg, so the loop has right-half-plane poles and oscillates")
    i = int(np.argmax(np.abs(h)))
    return float(db(abs(h[i]) / abs(low))), float(freq[i]), abs(low), lag


def body(bench, run):
    netlist_text = bench.netlist.read_text()
    try:
        lines, loops = [], {}
        for cell, (ports, _) in CELLS.items():
            opened, loops[cell] = opened_cell(netlist_text, cell, ports)
            lines += opened
        top, instances = macro_copy(bench.macro.read_text())
    except NetlistError as exc:
        raise BenchError(str(exc)) from None
    copies = bench.dir / "follower_copies.spice"
    copies.write_text("* follower loops opened at their gates, and the macro around them\n"
                      + "\n".join(lines + top) + "\n")

    results, notes = {}, []
    for inst, cell in instances:
        for port in CELLS[cell][0]:
            source = loops[cell][port][2]
            node_out, node_in = f"xdut.{inst}.{source}", f"xdut.{inst}.fvf_{port}"
            body_lines = fixture(CODE, top=TOP_COPY, ac=False)
            body_lines[-1] += f" ac_{inst}_{port}=1"
            body_lines += [f".save v({node_out}) v({node_in})", SWEEP]
            tag = f"{inst[1:]}_{port}"
            text = deck(f"semlina follower: {cell} {inst} loop on {port}", bench.header,
                        bench.netlist, body_lines, copies)
            plot = find_plot(read_raw(run(text, bench.dir, f"loop_{tag}")), "AC Analysis")
            freq = np.asarray(plot.scale, dtype=float)
            try:
                h = plot[f"v({node_out})"] / plot[f"v({node_in})"]
            except KeyError as exc:
                raise BenchError(str(exc)) from None
            pk, fpk, low, lag = peak(freq, h, f"{inst} ({cell}) loop on {port}")
            results.setdefault(cell, []).append(pk)
            notes.append(f"{inst} ({cell}) {port}: {source}/gate {low:.3f} at 100 kHz, "
                         f"peak {pk:+.2f} dB at {fpk / 1e6:.0f} MHz, largest lag {lag:.0f} deg")

    figures = [(CELLS[cell][1], max(results[cell])) for cell in CELLS]
    notes.insert(0, f"follower loops in the macro at code {CODE}, corner {bench.corner}: "
                    f"{bench.vdd:g} V, {bench.temp:g} C")
    return [("peak_db", max(v for _, v in figures))] + figures, notes


def main(env=None, run=None, macro=None):
    return run_main("follower", body, env, run, macro)


if __name__ == "__main__":
    sys.exit(main())
