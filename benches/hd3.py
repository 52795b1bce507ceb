#!/usr/bin/env python3
"""Command bench `hd3`: third harmonic of a 100 kHz tone at 200 mVppd output.

1. Trim at the corner's process, 1.8 V and 27 C (tester/trim.py; log trim.log).
2. At the run's own supply and temperature, an AC sweep at the trimmed code
   gives the gain at 100 kHz (which sets the input amplitude for 200 mVpp
   differential at the pins), the gain at 1 kHz and the cutoff (for the linear
   reference below).
3. A fixed-step transient: step 5 ns with TMAX = TSTEP, so that every step the
   simulator takes is 5 ns (the measurement checks it and refuses a record with
   any other step), 20 us of settling and then exactly 10 periods.  ngspice's
   own `interp` option is not used: in ngspice-45 it writes a broken binary raw
   file (a second variable list inside the data), which tester/raw.py refuses.  Harmonics are the DFT bins of f0, 2 f0 and 3 f0 of that record of
   v(outp) - v(outn) (tester.measure.harmonics checks the uniform step and the
   whole periods).  When the fundamental is off 200 mVpp by more than 1 %, the
   amplitude is scaled once and the transient run again; the figures come from
   that run.
4. Floor: the same deck holds a linear reference, an ideal gm-C Butterworth
   biquad (VCCS, C1 = 1.414 pF, C2 = 2.828 pF) of the macro's measured cutoff,
   driven by the same sources and scaled to the macro's low-frequency gain; the
   same measurement on its output is floor_dbc, the simulator's own error at
   these settings.  It must sit at least 20 dB below hd3_dbc; it is printed, and
   a note says when it does not.

Options: Gear order 2, reltol 1e-5, abstol 1e-14, vntol 1e-9 (a tenth to a
hundredth of the defaults, so that each step's solution is far tighter than a
-60 dBc harmonic, 200 uV on 200 mV).  Gear-2 is damped for the macro's fast
internal poles: with the trapezoidal rule the step control cut the step to 0.1 to
0.3 ns on the transistor macro (the record was no longer uniform and the run took
half an hour), with Gear-2 every step stays 5 ns.  Check of the step (tt, first
transistor cut of the macro, code 13): HD3 -54.8235 dBc at 5 ns and at 2.5 ns,
within 2e-5 dB.

5. Shares: the macro's .op at the code, a DC sweep of each gm_obccp and of
   out_buf at that operating point, and the model's cubic fits of them
   (tester/model.py, over the input's peak); each block's cubic is carried
   through the linear biquad of the measured cutoff (tester.fit.biquad_hd3).
   hd3_cells_dbc is the four cells' HD3 together, with the cancellation between
   G1 and G2, and hd3_buffer_dbc the buffer's own.  Two short runs, no transient.

Prints hd3_dbc, hd2_dbc, vout_mvpp (twice the fundamental's peak, in mV),
floor_dbc, hd3_cells_dbc and hd3_buffer_dbc.  Exits 1 with no figure when the
trim, any simulation or a fit fails.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester.bench import ac_response, deck, fixture, run_main, trim_code  # noqa: E402
from tester.fit import biquad_hd3  # noqa: E402
from tester.measure import F_REF, check_filter, f3db, gain_at  # noqa: E402
from tester.model import (CELLS, TranSettings, at_output, characterise, fit_model,  # noqa: E402
                          operating_point, reference, tran_harmonics, tran_lines)
from tester.raw import find_plot, read_raw  # noqa: E402

F0 = 100e3          # tone, Hz
VPP = 0.2           # differential output, Vpp
RECORD = TranSettings(f0=F0)   # 5 ns fixed step, 20 us settling, 10 periods, Gear-2


def transient(bench, run, code, ap, fc, gain, n):
    lines = fixture(code, {"f": F0, "ap": ap}) + reference(fc, gain) + tran_lines(RECORD)
    text = deck(f"semlina hd3: transient {n} at code {code}", bench.header, bench.netlist, lines,
                bench.macro)
    raw = run(text, bench.dir, f"tran{n}_code{code}")
    return tran_harmonics(find_plot(read_raw(raw), "Transient Analysis"), RECORD)


def shares(bench, run, code, vin, fc):
    """(cells, buffer) HD3 in dBc from the blocks' cubic fits at the operating point."""
    op, _, _ = operating_point(bench, run, bench.header, code, None)
    fit = fit_model(characterise(bench, run, bench.header, op, ac=False), op, vin, VPP / 2)
    ratios = {name: fit.cells[name]["g3"] / fit.cells[name]["g1"] for name, _, _ in CELLS}
    cells, buffer, _ = biquad_hd3(F0, fc, vin, ratios, fit.buffer["a1"], fit.buffer["a3"])
    return cells, buffer


def body(bench, run):
    result = trim_code(bench, run)
    code = result.code
    freq, h = ac_response(bench, run, bench.header, code, "corner", ".ac dec 50 1k 10meg")
    g_ref = gain_at(freq, h, F_REF)
    check_filter(g_ref)
    g_f0 = abs(gain_at(freq, h, F0))
    fc = f3db(freq, h)
    dut, ref, ap, runs = at_output(
        lambda ap, n: transient(bench, run, code, ap, fc, abs(g_ref), n), VPP, g_f0)
    notes = [f"trim at process {bench.process}, 1.8 V, 27 C: code {code}, log trim.log",
             f"hd3 at corner {bench.corner}: {bench.vdd:g} V, {bench.temp:g} C; "
             f"|H(100 kHz)| = {g_f0:.4f}, fc = {fc / 1e3:.1f} kHz; input {4 * ap * 1e3:.2f} mVppd; "
             f"{runs} transient(s), step {RECORD.step * 1e9:g} ns, {RECORD.settle * 1e6:g} us "
             f"settling, {RECORD.periods} periods"]
    if ref["hd3_dbc"] > dut["hd3_dbc"] - 20:
        notes.append(f"floor {ref['hd3_dbc']:.1f} dBc is less than 20 dB under the figure")
    cells, buffer = shares(bench, run, code, 2 * ap, fc)
    notes.append(f"shares from the cubic fits over +-{2 * ap * 1e3:.1f} mV at the .op, "
                 f"through the linear biquad: cells {cells:.1f} dBc, buffer {buffer:.1f} dBc")
    figures = [("hd3_dbc", dut["hd3_dbc"]), ("hd2_dbc", dut["hd2_dbc"]),
               ("vout_mvpp", dut["vpp"] * 1e3), ("floor_dbc", ref["hd3_dbc"]),
               ("hd3_cells_dbc", cells), ("hd3_buffer_dbc", buffer)]
    return figures, notes


def main(env=None, run=None, macro=None):
    return run_main("hd3", body, env, run, macro)


if __name__ == "__main__":
    sys.exit(main())
