#!/usr/bin/env python3
"""The datasheet's plots, from a `signoff sim` run folder and the model's long records.

Usage: plots.py RUN SIM_DIR SWEEPS_DIR OUT_DIR

SIM_DIR holds `signoff sim signoff/semlina.toml noise offset --corner tt`; its noise bench
gives the corner's header and cell netlists, from which the magnitude response is simulated
here at codes 0, 16 and 31.  SWEEPS_DIR holds `make model-sweeps`' tables (CORNER.csv).
RUN names the run in each PNG's footnote.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester import ngspice  # noqa: E402
from tester.bench import Bench, ac_response  # noqa: E402
from tester.measure import db, f3db  # noqa: E402
from tester.raw import find_plot, read_raw  # noqa: E402

SIZE = (6.0, 3.6)


RUN = ""


def save(fig, out, name, source):
    fig.text(0.99, 0.01, f"{RUN}: {source}", ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(out / name, dpi=100)
    plt.close(fig)
    print(f"wrote {out / name}")


def response(sim, out, work):
    noise = sim / "spec" / "noise" / "tt"
    bench = Bench(name="plots", dir=work, header=noise / "header.spice", netlist=noise / "cells.spice",
                  process="tt", vdd=1.8, temp=27, corner="tt", seed="")
    fig, ax = plt.subplots(figsize=SIZE)
    for code in (0, 16, 31):
        freq, h = ac_response(bench, ngspice.run, bench.header, code, "plot", ".ac dec 50 1k 20meg")
        fc = f3db(freq, h)
        ax.semilogx(freq, db(np.abs(h) / abs(h[0])), label=f"code {code}: fc {fc / 1e3:.0f} kHz")
    ax.axhline(-3.01, color="0.6", lw=0.6, ls="--")
    ax.set(xlabel="frequency (Hz)", ylabel="gain re DC (dB)", ylim=(-40, 3), xlim=(1e4, 2e7),
           title="Magnitude response, tt, 1.8 V, 27 C")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    save(fig, out, "response.png", "noise bench header and cells, tt, extracted core")


def noise_density(sim, out):
    folder = sim / "spec" / "noise" / "tt"
    raws = sorted(folder.glob("noise_code*.raw"))
    if len(raws) != 1:
        sys.exit(f"{folder}: expected one noise_code*.raw, found {len(raws)}")
    plot = find_plot(read_raw(raws[0]), "Noise Spectral Density")
    freq = plot.scale.real
    density = np.abs(plot["onoise_spectrum"])
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(freq, density * 1e9)
    ax.axvspan(1e3, 2e6, color="0.92", zorder=0)
    ax.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)",
           title=f"Output noise, tt, code {raws[0].stem[10:]} (.noise estimate)")
    ax.grid(True, which="both", lw=0.3)
    save(fig, out, "noise.png", "noise bench, tt, extracted core; shaded: 1 kHz to 2 MHz")


def offset_histogram(sim, out):
    values = []
    for log in sorted((sim / "spec" / "offset").glob("tt_sample_*/run.log")):
        found = re.search(r"^vos_mv\s*=\s*(\S+)", log.read_text(), re.M)
        if not found:
            sys.exit(f"{log}: no vos_mv")
        values.append(float(found.group(1)))
    if len(values) != 50:
        sys.exit(f"{sim}: {len(values)} offset samples, expected 50")
    values = np.array(values)
    mean, sigma = values.mean(), values.std(ddof=1)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.hist(values, bins=np.arange(-20, 21, 2.0), color="0.5", edgecolor="k")
    for x in (-12, 12):
        ax.axvline(x, color="r", lw=0.8)
    ax.set(xlabel="differential output offset (mV)", ylabel="samples",
           title=f"Offset, tt, code 16, 50 seeds: mean {mean:+.2f} mV, sigma {sigma:.2f} mV")
    save(fig, out, "offset.png", "offset bench, tt, extracted core; red: the +-12 mV row")


def hd3_amplitude(sweeps, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        table = sweeps / f"{corner}.csv"
        if not table.is_file():
            sys.exit(f"{table}: missing (make model-sweeps)")
        points = sorted((float(r["vout_mvpp"]), float(r["hd3_dbc"])) for r in csv.DictReader(open(table))
                        if r["sweep"] == "amplitude" and r["form"] == "fifth" and r["hd3_dbc"])
        if not points:
            sys.exit(f"{table}: no amplitude points of the fifth-order form")
        ax.plot(*zip(*points), marker="o", ms=3, label=corner)
    ax.axhline(-40, color="r", lw=0.8)
    ax.set(xlabel="output amplitude (mVppd)", ylabel="HD3 (dBc)",
           title="HD3 against amplitude at 100 kHz, Verilog-A model")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    save(fig, out, "hd3_amplitude.png", "make model-sweeps, fifth-order cards; red: the hd3 row at 200 mVppd")


def main(argv):
    global RUN
    if len(argv) != 4:
        sys.exit(__doc__)
    RUN = argv[0]
    sim, sweeps, out = Path(argv[1]).resolve(), Path(argv[2]), Path(argv[3])
    out.mkdir(parents=True, exist_ok=True)
    work = sim / "plots"
    work.mkdir(exist_ok=True)
    response(sim, out, work)
    noise_density(sim, out)
    offset_histogram(sim, out)
    hd3_amplitude(sweeps, out)


if __name__ == "__main__":
    main(sys.argv[1:])
