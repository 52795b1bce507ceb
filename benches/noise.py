#!/usr/bin/env python3
"""Command bench `noise`: integrated differential output noise at the trimmed code.

1. Trim at the corner's process, 1.8 V and 27 C (tester/trim.py; log trim.log).
2. At the run's own supply and temperature: .noise of v(outp,outn) with the input
   source vinp (one side; the output noise does not depend on that choice), 1 kHz
   to 10 MHz at 100 points a decade, the two 1 kOhm input resistors and the 1 pF
   loads in the deck.  The default direct solver is kept (`.options sparse`
   states it: KLU breaks .noise).

vn_uvrms: trapezoid on onoise_spectrum^2 from 1 kHz to 2 MHz, square root, in
uVrms.  flicker_pct: the 1/f share of that power.  The models' flicker
coefficients cannot be switched off for a second run, so the output density
below 100 kHz (a tenth of the cutoff, flat within 0.01 %) is fitted as a + b/f,
and at every frequency the fraction (b/f)/(a + b/f) of the simulated density is
counted as 1/f noise (white and flicker noise come through the same
transconductors and see the same response); flicker_pct is that power over the
whole, from 1 kHz to 2 MHz (tester.measure.flicker_share_pct).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester.bench import deck, fixture, run_main, trim_code  # noqa: E402
from tester.measure import flicker_share_pct, integrated_noise_uvrms  # noqa: E402
from tester.raw import find_plot, read_raw  # noqa: E402

F_LO, F_HI = 1e3, 2e6


def body(bench, run):
    result = trim_code(bench, run)
    lines = fixture(result.code) + [
        ".options sparse",
        ".noise v(outp,outn) vinp dec 100 1k 10meg",
    ]
    text = deck(f"semlina noise: .noise at code {result.code}", bench.header,
                bench.netlist, lines, bench.macro)
    raw = run(text, bench.dir, f"noise_code{result.code}")
    plot = find_plot(read_raw(raw), "Noise Spectral Density")
    freq, dens = plot.scale, plot["onoise_spectrum"]
    vn = integrated_noise_uvrms(freq, dens, F_LO, F_HI)
    share = flicker_share_pct(freq, dens, F_LO, F_HI)
    notes = [f"trim at process {bench.process}, 1.8 V, 27 C: code {result.code}, log trim.log",
             f"noise at corner {bench.corner}: {bench.vdd:g} V, {bench.temp:g} C, .noise "
             "v(outp,outn) from vinp, 1 kHz to 10 MHz, integrated 1 kHz to 2 MHz"]
    return [("vn_uvrms", vn), ("flicker_pct", share)], notes


def main(env=None, run=None, macro=None):
    return run_main("noise", body, env, run, macro)


if __name__ == "__main__":
    sys.exit(main())
