#!/usr/bin/env python3
"""Command bench `cutoff`: trimmed -3 dB frequency of Semlina at the run's corner.

1. Trim (tester/trim.py) at the corner's process, 1.8 V and 27 C: one AC deck a
   code, differential gain at 1 kHz and 1 MHz, binary search for -3.01 dB; the
   steps are logged in $SIGNOFF_DIR/trim.log.
2. At the run's own supply and temperature ($SIGNOFF_HEADER as given), an AC
   sweep at the trimmed code, 1 kHz to 10 MHz at 200 points a decade; the -3 dB
   frequency against the gain at 1 kHz, interpolated on log f.

Prints code, fc_khz and fc_err_pct = 100 (fc / 1 MHz - 1), trim_ok = 1, the Q and
natural frequency of the response's complex pole pair (q_pair, f0_khz: a rational fit
to 3 MHz, tester/measure.py pair_q), and the gain at fc/2 and 2 fc against 1 kHz
(a Butterworth gives -0.26 and -12.30 dB).
A die that the trim rejects (refused: sign-swapped, dead or far off; or out of
range at code 0 or 31) has no trimmed cutoff: like a tester that bins it as a
fail, the bench prints trim_ok = 0, code = -1 and fc_err_pct = -100 (fc taken
as 0), with the reason as a '#' line, so the row fails on its figure.  A failed
step or any failed simulation is no measurement at all: exit 1, no figure.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester.bench import ac_response, run_main, trim_code  # noqa: E402
from tester.measure import F_REF, F_TARGET, check_filter, db, f3db, gain_at, pair_q  # noqa: E402
from tester.trim import TrimOutOfRange, TrimRefused  # noqa: E402


def body(bench, run):
    try:
        result = trim_code(bench, run)
    except (TrimRefused, TrimOutOfRange) as rejected:
        notes = [f"trim at process {bench.process}, 1.8 V, 27 C rejected the die: "
                 f"{type(rejected).__name__}: {rejected}; log trim.log"]
        return [("trim_ok", 0), ("code", -1), ("fc_err_pct", -100.0)], notes
    freq, h = ac_response(bench, run, bench.header, result.code, "corner",
                          ".ac dec 200 1k 10meg")
    g_ref = gain_at(freq, h, F_REF)
    check_filter(g_ref)   # a sign-swapped filter gives no figure
    fc = f3db(freq, h)
    notes = [f"trim at process {bench.process}, 1.8 V, 27 C: code {result.code} "
             f"({result.ratio_db:.3f} dB at 1 MHz), {len(result.steps)} AC runs, log trim.log",
             f"cutoff at corner {bench.corner}: {bench.vdd:g} V, {bench.temp:g} C, "
             f"AC sweep 1 kHz to 10 MHz, code {result.code}"]
    q, f0, resid = pair_q(freq, h)
    notes.append(f"pole pair from a 3-pole, 1-zero fit to 3 MHz, largest residual {100 * resid:.3f} % of |H|")
    figures = [("trim_ok", 1), ("code", result.code), ("fc_khz", fc / 1e3),
               ("fc_err_pct", 100.0 * (fc / F_TARGET - 1.0)),
               ("q_pair", q), ("f0_khz", f0 / 1e3),
               ("g_half_db", db(gain_at(freq, h, fc / 2) / g_ref)),
               ("g_double_db", db(gain_at(freq, h, 2 * fc) / g_ref))]
    return figures, notes


def main(env=None, run=None, macro=None):
    return run_main("cutoff", body, env, run, macro)


if __name__ == "__main__":
    sys.exit(main())
