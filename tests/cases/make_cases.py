#!/usr/bin/env python3
"""Write the synthetic test inputs of tests/cases/ (ngspice raw files and damaged ones).

Run from anywhere: python3 tests/cases/make_cases.py.  Every file written names
this script in its first line (the raw file's Title).  The writer follows
ngspice's own format (src/frontend/rawfile.c): a text header, then float64
values point after point (two per value in a complex plot), or text values.
write_raw() is also used by the tests to make raw files on the fly.

Files:
  ac_butter.bin.raw, ac_butter.ascii.raw
      AC plot (complex) of a second-order Butterworth lowpass, fc = 1 MHz, gain
      0.85, as the benches save it (v(outp), v(outn), v(inp_s), v(inn_s)), 1 kHz
      to 10 MHz at 20 points a decade, followed by an operating-point plot.
  tran_cubic.bin.raw, tran_cubic.ascii.raw
      Transient (real): y = x + A3 x^3 with x = AMP sin(2 pi F0 t) on v(outp) and
      0 on v(outn), fixed step, SETTLE then PERIODS whole periods and a few
      points more.  Exact HD3 = (A3 AMP^2 / 4) / (1 + 3 A3 AMP^2 / 4).
  noise_white_flicker.bin.raw
      Noise spectral density plot: onoise_spectrum = sqrt(NA + NB / f), 1 kHz to
      10 MHz at 50 points a decade, and an integrated-noise plot.
  garbled_header.raw     a raw header with a count that is not a number
  garbled_values.ascii.raw  an ascii raw file with a value that is not a number
  not_a_raw_file.raw     text that is no raw file
  truncated.bin.raw      the binary Butterworth file cut in its data
  truncated.ascii.raw    the ascii Butterworth file cut in its values
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
MADE_BY = "made by tests/cases/make_cases.py"

# the cubic case
F0, STEP, SETTLE, PERIODS, AMP, A3 = 100e3, 50e-9, 20e-6, 10, 0.1, -0.7
# the noise case: S(f) = NA + NB / f  (V^2/Hz)
NA, NB = (40e-9) ** 2, (40e-9) ** 2 * 30e3   # white 40 nV/rtHz, 1/f corner 30 kHz
FC, GAIN = 1e6, 0.85


def write_raw(path, plots, binary=True, title=MADE_BY):
    """Write plots [(plotname, [(name, type), ...], 2-D array points x vars)]."""
    out = bytearray()
    for plotname, variables, values in plots:
        values = np.asarray(values)
        cplx = np.iscomplexobj(values)
        npts, nvar = values.shape
        head = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970",
                "Command: ngspice-45 (format), written by tests/cases/make_cases.py",
                f"Plotname: {plotname}", f"Flags: {'complex' if cplx else 'real'}",
                f"No. Variables: {nvar}", f"No. Points: {npts:<8d}", "Variables:"]
        for i, (name, typ) in enumerate(variables):
            extra = "\tgrid=3" if (i == 0 and typ == "frequency") else ""
            head.append(f"\t{i}\t{name}\t{typ}{extra}")
        head.append("Binary:" if binary else "Values:")
        out += ("\n".join(head) + "\n").encode("ascii")
        if binary:
            if cplx:
                pair = np.empty((npts, nvar, 2), dtype="<f8")
                pair[..., 0] = values.real
                pair[..., 1] = values.imag
                out += pair.tobytes()
            else:
                out += values.astype("<f8").tobytes()
        else:
            lines = []
            for p in range(npts):
                for v in range(nvar):
                    x = values[p, v]
                    text = f"{x.real:.15e},{x.imag:.15e}" if cplx else f"{x:.15e}"
                    lines.append(f"{p}\t\t{text}" if v == 0 else f"\t{text}")
            out += ("\n".join(lines) + "\n").encode("ascii")
    Path(path).write_bytes(bytes(out))


def butterworth(f, fc=FC, gain=GAIN):
    s = 1j * np.asarray(f) / fc
    return gain / (s * s + math.sqrt(2.0) * s + 1.0)


def ac_plot(h_func=butterworth, freq=None, sign=1.0):
    """AC plot as the benches save it; h_func(f) is the differential gain."""
    if freq is None:
        freq = np.logspace(3, 7, 81)
    h = sign * h_func(freq)
    vin = 0.5 * np.ones_like(freq, dtype=complex)
    values = np.column_stack((freq.astype(complex), h * 0.5, -h * 0.5, vin, -vin))
    variables = [("frequency", "frequency"), ("v(outp)", "voltage"), ("v(outn)", "voltage"),
                 ("v(inp_s)", "voltage"), ("v(inn_s)", "voltage")]
    return ("AC Analysis", variables, values)


def op_plot():
    values = np.array([[0.6, 0.6, 0.9, 0.9]])
    variables = [("v(outp)", "voltage"), ("v(outn)", "voltage"),
                 ("v(inp_s)", "voltage"), ("v(inn_s)", "voltage")]
    return ("Operating Point", variables, values)


def tran_plot():
    n = int(round((SETTLE + PERIODS / F0) / STEP)) + 5
    t = np.arange(n) * STEP
    x = AMP * np.sin(2 * np.pi * F0 * t)
    y = x + A3 * x ** 3
    values = np.column_stack((t, 0.6 + y, 0.6 * np.ones_like(t)))
    variables = [("time", "time"), ("v(outp)", "voltage"), ("v(outn)", "voltage")]
    return ("Transient Analysis", variables, values)


def noise_plots():
    f = np.logspace(3, 7, 201)
    dens = np.sqrt(NA + NB / f)
    spec = ("Noise Spectral Density Curves",
            [("frequency", "frequency"), ("onoise_spectrum", "voltage-density"),
             ("inoise_spectrum", "voltage-density")],
            np.column_stack((f, dens, dens / GAIN)))
    total = ("Integrated Noise", [("v(onoise_total)", "voltage")], np.array([[0.0]]))
    return [spec, total]


def main():
    write_raw(HERE / "ac_butter.bin.raw", [ac_plot(), op_plot()], binary=True)
    write_raw(HERE / "ac_butter.ascii.raw", [ac_plot(), op_plot()], binary=False)
    write_raw(HERE / "tran_cubic.bin.raw", [tran_plot()], binary=True)
    write_raw(HERE / "tran_cubic.ascii.raw", [tran_plot()], binary=False)
    write_raw(HERE / "noise_white_flicker.bin.raw", noise_plots(), binary=True)

    good = (HERE / "ac_butter.bin.raw").read_bytes()
    (HERE / "truncated.bin.raw").write_bytes(good[: len(good) * 2 // 3])
    good_a = (HERE / "ac_butter.ascii.raw").read_text()
    cut = good_a.index("\n40\t\t")   # cut inside point 40 of 81
    (HERE / "truncated.ascii.raw").write_text(good_a[: cut + 20])
    (HERE / "garbled_header.raw").write_bytes(
        good.replace(b"No. Points: 81", b"No. Points: 8x", 1))
    lines = good_a.split("\n")
    lines[30] = "\t0.6000000000000000e+00,O.000000000000000e+00"   # letter O for zero
    (HERE / "garbled_values.ascii.raw").write_text("\n".join(lines))
    (HERE / "not_a_raw_file.raw").write_text(
        f"{MADE_BY}: a text file that is no ngspice raw file\n"
        "v(out) = 0.5\nThe simulation printed this instead of a raw file.\n")


if __name__ == "__main__":
    main()
