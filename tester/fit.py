"""Fits of block sweeps for the behavioural model: odd polynomials, a second pole, admittances.

Each function takes plain arrays from a DC or AC sweep and raises FitError (a
MeasureError) rather than return a doubtful parameter: too few points in the
window, a grid that is not symmetric about zero, a phase that does not lag.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, gain_at
from .measure import _finite as measure_finite

__all__ = ["FitError", "OddFit", "odd_part", "fit_odd", "poly_harmonics", "curve_harmonics",
           "PoleFit", "fit_pole", "admittance", "hd_dbc", "biquad_hd3"]


class FitError(MeasureError):
    """A fit that cannot be made on the data given."""


def _finite(name, *arrays):
    measure_finite(name, *arrays, error=FitError)


def odd_part(v, y):
    """(v, (y(v) - y(-v)) / 2) on the non-negative half of a sweep symmetric about zero."""
    v = np.asarray(v, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite("odd_part", v, y)
    if v.size != y.size or v.size < 5:
        raise FitError("odd_part: sweep and values differ in length or are too short")
    order = np.argsort(v)
    v, y = v[order], y[order]
    if np.any(np.diff(v) <= 0):
        raise FitError("odd_part: the sweep repeats a point")
    step = float(np.median(np.diff(v)))
    if abs(v[0] + v[-1]) > 1e-3 * step:
        raise FitError(f"odd_part: the sweep {v[0]:g} to {v[-1]:g} is not symmetric about 0")
    half = v[v >= -1e-9 * step]
    half = np.where(np.abs(half) < 1e-9 * step, 0.0, half)
    odd = 0.5 * (np.interp(half, v, y) - np.interp(-half, v, y))
    return half, odd


@dataclass
class OddFit:
    """y = sum coef[k] v^k over odd k, fitted on |v| <= window.

    resid_max and resid_rms are the residual of the odd part against the fit,
    relative to coef[1] * window (the linear term at the window's edge).
    """
    coef: dict
    window: float
    points: int
    resid_max: float
    resid_rms: float

    def __call__(self, v):
        v = np.asarray(v, dtype=float)
        return sum(c * v ** k for k, c in self.coef.items())

    @property
    def resid_db(self):
        return 20.0 * math.log10(max(self.resid_max, 1e-300))


def fit_odd(v, y, window, order=3):
    """Least-squares fit of the odd part of y(v) with odd powers up to `order`, on |v| <= window."""
    if order < 1 or order % 2 == 0:
        raise FitError(f"fit_odd: order {order} is not odd and positive")
    if not window > 0:
        raise FitError(f"fit_odd: window {window!r} must be positive")
    half, odd = odd_part(v, y)
    if half[-1] < window * (1 - 1e-9):
        raise FitError(f"fit_odd: the sweep reaches {half[-1]:g}, short of the window {window:g}")
    keep = half <= window * (1 + 1e-9)
    vv, yy = half[keep], odd[keep]
    powers = list(range(1, order + 1, 2))
    if np.count_nonzero(vv > 0) < 2 * len(powers) + 2:
        raise FitError(f"fit_odd: {np.count_nonzero(vv > 0)} points in the window "
                       f"{window:g} for {len(powers)} terms")
    basis = np.column_stack([vv ** k for k in powers])
    sol, *_ = np.linalg.lstsq(basis, yy, rcond=None)
    coef = {k: float(c) for k, c in zip(powers, sol)}
    if coef[1] == 0:
        raise FitError("fit_odd: no linear term")
    scale = abs(coef[1]) * window
    resid = yy - basis @ sol
    return OddFit(coef=coef, window=float(window), points=int(vv.size),
                  resid_max=float(np.max(np.abs(resid)) / scale),
                  resid_rms=float(np.sqrt(np.mean(resid ** 2)) / scale))


def poly_harmonics(coef, amp):
    """Peak amplitudes {1, 3, 5} of an odd polynomial (terms 1, 3, 5) driven by amp sin(wt)."""
    g1, g3, g5 = (coef.get(k, 0.0) for k in (1, 3, 5))
    a = amp
    return {1: g1 * a + 0.75 * g3 * a ** 3 + 0.625 * g5 * a ** 5,
            3: -(0.25 * g3 * a ** 3 + 0.3125 * g5 * a ** 5),
            5: 0.0625 * g5 * a ** 5}


def curve_harmonics(v, y, amp, orders=(3, 5), points=4096):
    """Peak amplitudes of harmonic 1 and `orders` of a static curve y(v) driven by amp sin(wt).

    The curve is interpolated linearly; the drive must stay inside the sweep.
    """
    v = np.asarray(v, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite("curve_harmonics", v, y)
    order = np.argsort(v)
    v, y = v[order], y[order]
    if amp <= 0 or amp > min(-v[0], v[-1]) * (1 + 1e-9):
        raise FitError(f"curve_harmonics: peak {amp:g} outside the sweep {v[0]:g} to {v[-1]:g}")
    theta = 2 * np.pi * np.arange(points) / points
    out = np.interp(amp * np.sin(theta), v, y)
    spectrum = np.fft.rfft(out) * 2.0 / points
    # sin drive: the odd harmonics sit on the imaginary axis, sign as in poly_harmonics
    return {k: float(-spectrum[k].imag) if k % 2 else float(abs(spectrum[k]))
            for k in (1,) + tuple(orders)}


def hd_dbc(harm, k):
    """Level of harmonic k against the fundamental, in dBc."""
    return 20.0 * math.log10(max(abs(harm[k]), 1e-300) / abs(harm[1]))


@dataclass
class PoleFit:
    """One pole at fp (Hz) fitted to the phase of a transadmittance; worst error in degrees."""
    fp: float
    phase_1mhz_deg: float
    worst_deg: float
    f_max: float


def fit_pole(freq, y, f_min=100e3, f_max=3.2e6):
    """Second pole of y(f) = y0 / (1 + j f / fp) from its phase on [f_min, f_max].

    Least squares on tan(-phase) = f / fp; the phase is taken against the lowest
    frequency of the sweep, whose own lag must be negligible.
    """
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    _finite("fit_pole", freq, y)
    if freq.size != y.size or freq.size < 4:
        raise FitError("fit_pole: frequency and value vectors differ or are too short")
    if np.any(y == 0):
        raise FitError("fit_pole: the transadmittance is zero somewhere in the sweep")
    phase = np.unwrap(np.angle(y / y[0]))
    keep = (freq >= f_min) & (freq <= f_max)
    if np.count_nonzero(keep) < 3:
        raise FitError(f"fit_pole: fewer than three points in {f_min:g} to {f_max:g} Hz")
    f, ph = freq[keep], phase[keep]
    if np.any(ph >= 0) or np.any(ph <= -math.pi / 2):
        raise FitError("fit_pole: the phase does not lag by 0 to 90 degrees in the band")
    inv = float(np.sum(f * np.tan(-ph)) / np.sum(f * f))
    fp = 1.0 / inv
    model = -np.arctan(f / fp)
    worst = float(np.degrees(np.max(np.abs(model - ph))))
    at_1mhz = float(np.degrees(np.interp(6.0, np.log10(freq), phase)))
    return PoleFit(fp=fp, phase_1mhz_deg=at_1mhz, worst_deg=worst, f_max=f_max)


def admittance(freq, current, voltage, f):
    """(G, C) of Y = current / voltage at f: conductance and capacitance."""
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(current, dtype=complex) / np.asarray(voltage, dtype=complex)
    g = gain_at(freq, y, f)
    return g.real, g.imag / (2 * math.pi * f)


def biquad_hd3(f0, fc, vin, ratios, a1=1.0, a3=0.0, q=1 / math.sqrt(2)):
    """Third harmonic of the gm-C biquad's output from each block's cubic, in dBc.

    The cells are G (1 + r u^2) u with r = G3/G1 from `ratios` (g1..g4, V^-2),
    wired as in spice/semlina.spice (G1 and G2 into X, G2 and G4 inverted, G3
    into Y), the buffer a1 v + a3 v^3.  vin is the differential input's peak.
    Each cell's u^3 / 4 at 3 f0 is injected at its output node and carried
    through the linear filter of natural frequency fc and quality q: a current
    at X reaches Y as H(s), one at Y as (1 + s q) H(s), both per G.  Returns
    (cells, buffer, total) in dBc at the output.
    """
    if not (f0 > 0 and fc > 0 and vin > 0 and a1 != 0):
        raise FitError("biquad_hd3: f0, fc, vin and a1 must be positive")

    def h(s):
        return 1.0 / (s * s + s / q + 1.0)

    s1, s3 = 1j * f0 / fc, 3j * f0 / fc
    y1 = h(s1) * vin
    x1 = s1 / q * y1
    into_x = ratios["g1"] * vin ** 3 - ratios["g2"] * y1 ** 3 - ratios["g4"] * x1 ** 3
    y3 = (h(s3) * into_x + (1 + s3 * q) * h(s3) * ratios["g3"] * x1 ** 3) / 4
    buf3 = a3 * y1 ** 3 / 4

    def dbc(x):
        return 20.0 * math.log10(max(abs(x), 1e-300) / abs(a1 * y1))

    return dbc(a1 * y3), dbc(buf3), dbc(a1 * y3 + buf3)
