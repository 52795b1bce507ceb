#!/usr/bin/env python3
"""Command bench `model_sweeps` (make model-sweeps, outside CI): the model's long records.

The trim, the macro's .op, the block sweeps and the fit are those of
benches/model.py.  Then HD3 and HD5 of the model against the output amplitude
(50 to 400 mVppd at 100 kHz) and the tone (10 to 300 kHz at 200 mVppd), each
from a 5 ns fixed-step transient over whole periods after 20 us (10 or more
periods, fewer where they would take over 100 000 steps), with the
linear reference's floor from the same deck.  Two forms of the cells run at
every point: the cubic of the model rows (G1, G3 on G1's peak input at 200
mVppd), and a fifth-order fit (G1, G3, G5) on the record's own peak input.  At
tt the transistor macro runs at 50 and 400 mVppd, 100 kHz, for comparison.

Writes build/model-sweeps/CORNER.csv (one line a point, failures included) and
CORNER_cards.spice; prints points, failed_points and floor_margin_db, the least
gap between a harmonic and its floor.
"""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester.bench import ROOT, run_main, trim_code  # noqa: E402
from tester.measure import F_REF, MeasureError, check_filter, f3db, gain_at  # noqa: E402
from tester.model import (TranSettings, at_output, characterise, compile_models,  # noqa: E402
                          fit_model, hd3_bench, model_ac, model_cards, model_tran,
                          operating_point, refit)
from tester.ngspice import NgspiceError  # noqa: E402
from tester.raw import RawFileError  # noqa: E402

OUT = ROOT / "build" / "model-sweeps"
VPP = 0.2
F0 = 100e3
AMPLITUDES = (0.05, 0.1, 0.2, 0.3, 0.4)          # Vppd out, at F0
TONES = (10e3, 30e3, 100e3, 200e3, 300e3)        # Hz, at VPP
STEP = 5e-9
COMPARE = {"tt": (0.05, 0.4)}                    # transistor runs, Vppd out at F0
FIELDS = ("corner", "code", "sweep", "form", "f0_khz", "vout_mvpp", "window_mv",
          "hd3_dbc", "hd5_dbc", "floor_hd3_dbc", "floor_hd5_dbc", "margin_db", "note")


def periods_for(f0, step=STEP, least=10, most=30, steps=100_000):
    """Whole periods of f0 in whole steps: the fewest from `least` up, or, where those
    need more than `steps` steps, the most that fit."""
    whole = [k for k in range(1, most + 1) if abs(k / f0 / step - round(k / f0 / step)) < 1e-6]
    fits = [k for k in whole if round(k / f0 / step) <= steps]
    if not fits:
        raise MeasureError(f"no record of whole {step:g} s steps holds whole periods of {f0:g} Hz")
    enough = [k for k in fits if k >= least]
    return min(enough) if enough else max(fits)


def record(bench, run, osdi, cards, code, f0, vpp, mfreq, mh):
    """One model point, rescaled once when the output is more than 1 % off."""
    settings = TranSettings(f0=f0, step=STEP, periods=periods_for(f0))
    fc = f3db(mfreq, mh)
    gain = abs(gain_at(mfreq, mh, F_REF))
    tag = f"{f0 / 1e3:g}k_{vpp * 1e3:g}m"
    dut, ref, _, _ = at_output(
        lambda ap, n: model_tran(bench, run, bench.header, osdi, cards, code, ap, fc, gain, tag,
                                 settings), vpp, abs(gain_at(mfreq, mh, f0)))
    return dut, ref


def body(bench, run):
    code = trim_code(bench, run).code
    op, freq, h = operating_point(bench, run, bench.header, code)
    check_filter(gain_at(freq, h, F_REF))
    window = 0.5 * VPP / abs(gain_at(freq, h, F0))
    sweeps = characterise(bench, run, bench.header, op)
    fit = fit_model(sweeps, op, window, 0.5 * VPP)
    osdi = compile_models(bench.dir)
    OUT.mkdir(parents=True, exist_ok=True)
    cards = model_cards(fit)
    (OUT / f"{bench.corner}_cards.spice").write_text("\n".join(cards) + "\n", encoding="utf-8")
    mfreq, mh = model_ac(bench, run, bench.header, osdi, cards, code, "cubic")
    check_filter(gain_at(mfreq, mh, F_REF))

    points = [("amplitude", F0, a) for a in AMPLITUDES] + \
             [("tone", f, VPP) for f in TONES if f != F0]
    rows, margins, failed = [], [], 0
    for sweep, f0, vpp in points:
        peak = 0.5 * vpp / abs(gain_at(freq, h, f0))
        for form in ("cubic", "fifth"):
            this = fit if form == "cubic" else refit(fit, peak, 5)
            row = {"corner": bench.corner, "code": code, "sweep": sweep, "form": form,
                   "f0_khz": f0 / 1e3, "vout_mvpp": vpp * 1e3, "window_mv": this.window * 1e3}
            try:
                dut, ref = record(bench, run, osdi, model_cards(this), code, f0, vpp, mfreq, mh)
            except (MeasureError, RawFileError, NgspiceError) as exc:
                failed += 1
                row["note"] = f"failed: {type(exc).__name__}: {exc}"[:300]
                rows.append(row)
                continue
            margin = min(dut["hd3_dbc"] - ref["hd3_dbc"], dut["hd5_dbc"] - ref["hd5_dbc"])
            margins.append(margin)
            row.update(vout_mvpp=dut["vpp"] * 1e3, hd3_dbc=dut["hd3_dbc"], hd5_dbc=dut["hd5_dbc"],
                       floor_hd3_dbc=ref["hd3_dbc"], floor_hd5_dbc=ref["hd5_dbc"],
                       margin_db=margin,
                       note="" if margin >= 20 else "floor less than 20 dB under a harmonic")
            rows.append(row)

    if bench.corner in COMPARE:
        hd3 = hd3_bench()
        fc, gain = f3db(freq, h), abs(gain_at(freq, h, F_REF))
        for vpp in COMPARE[bench.corner]:
            row = {"corner": bench.corner, "code": code, "sweep": "amplitude",
                   "form": "transistors", "f0_khz": F0 / 1e3, "vout_mvpp": vpp * 1e3}
            tag = f"{vpp * 1e3:g}m"
            try:
                dut, ref, _, _ = at_output(
                    lambda ap, n: hd3.transient(bench, run, code, ap, fc, gain,
                                                tag if n == 1 else f"{tag}_2"),
                    vpp, abs(gain_at(freq, h, F0)))
            except (MeasureError, RawFileError, NgspiceError) as exc:
                failed += 1
                row["note"] = f"failed: {type(exc).__name__}: {exc}"[:300]
                rows.append(row)
                continue
            margin = dut["hd3_dbc"] - ref["hd3_dbc"]
            margins.append(margin)
            row.update(vout_mvpp=dut["vpp"] * 1e3, hd3_dbc=dut["hd3_dbc"],
                       floor_hd3_dbc=ref["hd3_dbc"], margin_db=margin,
                       note="HD5 not read (benches/hd3.py reads orders 2 and 3)")
            rows.append(row)

    with open(OUT / f"{bench.corner}.csv", "w", newline="", encoding="utf-8") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v)
                             for k, v in row.items()})
    if not margins:
        raise MeasureError("no point of the long records gave a figure")
    notes = [f"trim at process {bench.process}, 1.8 V, 27 C: code {code}",
             f"{len(rows)} points, {failed} failed; table in {OUT / (bench.corner + '.csv')}"]
    figures = [("points", len(rows)), ("failed_points", failed),
               ("floor_margin_db", min(margins))]
    return figures, notes


def main(env=None, run=None, macro=None):
    return run_main("model_sweeps", body, env, run, macro)


if __name__ == "__main__":
    sys.exit(main())
