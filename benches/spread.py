#!/usr/bin/env python3
"""Command bench `spread`: can every die be trimmed, with poly R and MIM C apart?

G rests on R * I_DAC, so with a DAC current from the bench the untrimmed cutoff goes as
K R / C.  The locked corners pair high R with high C, where the two errors cancel, but on
silicon they vary apart (design review SR-3).  The DAC reference is a voltage over RREF (part
of a Vgs plus a PTAT share, bias_sf) on the same poly, so R should cancel, and this bench
checks that it does.  It takes each process
(tt, ss, ff) at 1.8 V and 27 C (where the trim runs) with res and cap each at low, nominal
and high, nine pairs a process, and measures the -3 dB frequency at codes 0, 16 and 31.
A die can be trimmed when fc(0) <= 1 MHz <= fc(31).

The reference's own mismatch moves every code's cutoff together on top of that: I_ref has a
sigma of 0.67 % at tt (benches/cells/bias_sf_mc.sp, 50 samples), and the cutoff goes as
I_ref to the power 1.03 at code 16 (the law's slope), so 3 sigma is taken as 2.1 % of the
cutoff at both signs: fc(0) raised and fc(31) lowered by it before the margin is read.

Prints the table as '#' lines and the figures
  trim_margin_pct  the least, over all 27 dies, of how far 1 MHz lies inside
                   [fc(0) (1 + e), fc(31) (1 - e)], e = 2.1 % the reference's 3 sigma,
                   in % of 1 MHz (negative: a die that cannot be trimmed)
  nominal_margin_pct  the same with e = 0
  fc16_min_khz, fc16_max_khz   the untrimmed spread at code 16
It runs once (no corners): the corners are its own.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cells"))

from kit import models  # noqa: E402
from tester.bench import ac_response, run_main  # noqa: E402
from tester.measure import F_TARGET, f3db  # noqa: E402

LEVELS = ("low", "nom", "high")
REF_ERROR = 0.021   # 3 sigma of I_ref (0.67 %) times the law's slope (1.03), rounded up


def body(bench, run):
    # the corner's header is read for its seed option only; the models are this bench's own
    seed = [line for line in bench.header.read_text().splitlines() if line.lower().startswith(".option")]
    jobs = []
    for process in ("tt", "ss", "ff"):
        for res in LEVELS:
            for cap in LEVELS:
                header = bench.dir / f"header_{process}_r{res}_c{cap}.spice"
                header.write_text("\n".join([models(process, res, cap), *seed, ".temp 27", ".param vdd=1.8", ""]))
                jobs.append((process, res, cap, header))

    def cutoffs(job):
        process, res, cap, header = job
        tag = f"{process}_r{res}_c{cap}"
        return [f3db(*ac_response(bench, run, header, code, tag, ".ac dec 40 1k 4meg")) for code in (0, 16, 31)]

    # four ngspice runs at a time, one thread each: this bench is one of the run's longest
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(cutoffs, jobs))
    notes = ["untrimmed cutoff at 1.8 V, 27 C (kHz): process, res, cap: fc(0) fc(16) fc(31), margin %"]
    margins, nominal = [], []
    for (process, res, cap, _), (f0, f16, f31) in zip(jobs, results):
        nominal.append(100 * min(1 - f0 / F_TARGET, f31 / F_TARGET - 1))
        margin = 100 * min(1 - f0 * (1 + REF_ERROR) / F_TARGET, f31 * (1 - REF_ERROR) / F_TARGET - 1)
        margins.append(margin)
        notes.append(f"{process} res {res:4} cap {cap:4}: {f0 / 1e3:7.1f} {f16 / 1e3:7.1f} {f31 / 1e3:7.1f}  "
                     f"{nominal[-1]:+.1f}  {margin:+.1f}")
    notes[0] += f", margin % without and with the reference's 3 sigma ({100 * REF_ERROR:g} %)"
    f16s = [r[1] for r in results]
    figures = [("trim_margin_pct", min(margins)), ("nominal_margin_pct", min(nominal)),
               ("fc16_min_khz", min(f16s) / 1e3), ("fc16_max_khz", max(f16s) / 1e3)]
    return figures, notes


def main(env=None, run=None, macro=None):
    return run_main("spread", body, env, run, macro)


if __name__ == "__main__":
    sys.exit(main())
