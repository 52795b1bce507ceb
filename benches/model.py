#!/usr/bin/env python3
"""Command bench `model`: the Verilog-A model fitted at the run's corner, against the transistors.

1. Trim at the corner's process, 1.8 V and 27 C (tester/trim.py; log trim.log).
2. At the run's own supply and temperature, the macro's .op at the trimmed code
   (every bias pin and common mode of the cells) and its AC response: the
   transistors' cutoff, and the gain at 100 kHz that gives G1's peak input at
   200 mVppd out, the window of the cubic fit.
3. Block sweeps at that operating point (tester/model.py): each gm_obccp of the
   biquad at its own input and output common mode and vcmc, out_buf and both
   cmfb_amp.  Fits: G1, G3 by least squares on the odd part over +-window; the
   second pole from the phase of the transadmittance, 100 kHz to 3.2 MHz; the
   output conductance at 1 kHz and the capacitances at 1 MHz; the buffer's gain,
   cubic, level shift and output pole.
4. The model macro (model/semlina_model.spice, the .va compiled by OpenVAF in
   the run folder): its AC cutoff, and HD3 of 100 kHz at 200 mVppd out from a
   5 ns fixed-step transient over 10 periods, with the linear reference's floor
   in the same deck, as in benches/hd3.py.
5. At tt only, where the model rows are, the transistor macro's transient at
   the same code and settings (benches/hd3.py's own deck, about 130 s of CPU).

Prints code, window_mv, the fitted parameters of the G1 cell and the buffer,
fit_resid_pct (the largest residual of any cell's or the buffer's fit in its
window, against the linear term at the window's edge), fc_khz (transistors),
fc_model_khz, fc_err_pct, hd3_model_dbc, floor_dbc; at tt also hd3_dbc
(transistors) and hd3_err_db = hd3_model_dbc - hd3_dbc.  Exits 1 with no figure
when the trim, a simulation or a fit fails.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester.bench import run_main, trim_code  # noqa: E402
from tester.measure import F_REF, check_filter, f3db, gain_at  # noqa: E402
from tester.model import (at_output, compile_models, characterise, fit_model,  # noqa: E402
                          hd3_bench, model_ac, model_cards, model_tran, operating_point)

F0 = 100e3
VPP = 0.2
COMPARE = ("tt",)      # corners with the transistor transient


def model_hd3(bench, run, osdi, cards, code, fc, gain, g_f0):
    """Model transient at 200 mVppd out; rescaled once when more than 1 % off."""
    dut, ref, ap, _ = at_output(
        lambda ap, n: model_tran(bench, run, bench.header, osdi, cards, code, ap, fc, gain, str(n)),
        VPP, g_f0)
    return dut, ref, ap


def transistor_hd3(bench, run, code, fc, gain, g_f0):
    hd3 = hd3_bench()
    dut, ref, _, _ = at_output(lambda ap, n: hd3.transient(bench, run, code, ap, fc, gain, n),
                               VPP, g_f0)
    return dut, ref


def body(bench, run):
    code = trim_code(bench, run).code

    # transistors at the corner
    op, freq, h = operating_point(bench, run, bench.header, code)
    g_ref = gain_at(freq, h, F_REF)
    check_filter(g_ref)
    fc = f3db(freq, h)
    window = 0.5 * VPP / abs(gain_at(freq, h, F0))

    # block sweeps and fits
    sweeps = characterise(bench, run, bench.header, op)
    fit = fit_model(sweeps, op, window, 0.5 * VPP)
    cards = model_cards(fit)
    (bench.dir / "model_cards.spice").write_text("\n".join(cards) + "\n", encoding="utf-8")

    # model
    osdi = compile_models(bench.dir)
    mfreq, mh = model_ac(bench, run, bench.header, osdi, cards, code, "cubic")
    m_ref = gain_at(mfreq, mh, F_REF)
    check_filter(m_ref)
    fc_model = f3db(mfreq, mh)
    mdut, mref, m_ap = model_hd3(bench, run, osdi, cards, code, fc_model, abs(m_ref),
                                 abs(gain_at(mfreq, mh, F0)))

    g1 = fit.cells["g1"]
    resid = max(f.resid_max for name, f in fit.fits.items()
                if name in ("g1", "g2", "g3", "g4", "buffer"))
    notes = [
        f"trim at process {bench.process}, 1.8 V, 27 C: code {code}, log trim.log",
        f"fit at corner {bench.corner}: {bench.vdd:g} V, {bench.temp:g} C; "
        f"bias from the macro's .op "
        f"(vshp {op['xdut.vshp']:.4f}, vshn {op['xdut.vshn']:.4f}, vbp {op['xdut.vbp']:.4f}, "
        f"vbn {op['ibias']:.4f}, vcmx {op['xdut.vcmx']:.4f}, vcmy {op['xdut.vcmy']:.4f} V; "
        f"CM in {op.cm('in'):.4f}, X {op.cm('x'):.4f}, Y {op.cm('y'):.4f} V)",
        f"cubic window +-{window * 1e3:.1f} mV (G1's peak input at {VPP * 1e3:g} mVppd out); "
        f"buffer window +-{fit.fits['buffer'].window * 1e3:.1f} mV; cards in model_cards.spice",
    ]
    for name in ("g1", "g2", "g3", "g4"):
        c, f, pole = fit.cells[name], fit.fits[name], fit.fits[name + "_pole"]
        notes.append(f"{name}: G1 {c['g1'] * 1e6:.4f} uS, G3/G1 {c['g3'] / c['g1']:.3f} V^-2, "
                     f"fp {c['fp'] / 1e6:.2f} MHz ({pole.phase_1mhz_deg:.2f} deg "
                     f"at 1 MHz, fit within {pole.worst_deg:.2f} deg), "
                     f"go {c['go'] * 1e9:.1f} nS, cin {c['cin'] * 1e15:.1f} fF, "
                     f"cout {c['cout'] * 1e15:.1f} fF, residual {f.resid_max * 100:.4f} %")
    b = fit.buffer
    notes.append(f"buffer: gain {b['a1']:.4f}, a3 {b['a3']:.3g} V^-2, out CM {b['vocm']:.4f} V, "
                 f"rout {b['rout']:.0f} Ohm, cin {b['cin'] * 1e15:.1f} fF; "
                 f"cmfb_amp loads X {fit.ccm['x'] * 1e15:.1f} fF, Y {fit.ccm['y'] * 1e15:.1f} fF")
    notes.append(f"model: fc {fc_model / 1e3:.2f} kHz against {fc / 1e3:.2f} kHz; "
                 f"input {4 * m_ap * 1e3:.2f} mVppd for {mdut['vpp'] * 1e3:.2f} mVppd out")
    if mref["hd3_dbc"] > mdut["hd3_dbc"] - 20:
        notes.append(f"model floor {mref['hd3_dbc']:.1f} dBc is less than 20 dB under its HD3")

    figures = [("code", code), ("window_mv", window * 1e3),
               ("g1_us", g1["g1"] * 1e6), ("g3_g1", g1["g3"] / g1["g1"]),
               ("fp_mhz", g1["fp"] / 1e6), ("go_ns", g1["go"] * 1e9),
               ("buf_gain", b["a1"]), ("fit_resid_pct", resid * 100),
               ("fc_khz", fc / 1e3), ("fc_model_khz", fc_model / 1e3),
               ("fc_err_pct", 100.0 * (fc_model / fc - 1.0)),
               ("hd3_model_dbc", mdut["hd3_dbc"]), ("floor_dbc", mref["hd3_dbc"])]

    if bench.corner in COMPARE:
        dut, ref = transistor_hd3(bench, run, code, fc, abs(g_ref), abs(gain_at(freq, h, F0)))
        notes.append(f"transistors at code {code}: {dut['vpp'] * 1e3:.2f} mVppd out, "
                     f"floor {ref['hd3_dbc']:.1f} dBc")
        if ref["hd3_dbc"] > dut["hd3_dbc"] - 20:
            notes.append(f"floor {ref['hd3_dbc']:.1f} dBc is less than 20 dB under the figure")
        figures += [("hd3_dbc", dut["hd3_dbc"]),
                    ("hd3_err_db", mdut["hd3_dbc"] - dut["hd3_dbc"])]
    else:
        notes.append(f"no transistor transient at {bench.corner} (only at {', '.join(COMPARE)})")
    return figures, notes


def main(env=None, run=None, macro=None):
    return run_main("model", body, env, run, macro)


if __name__ == "__main__":
    sys.exit(main())
