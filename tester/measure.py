"""Measurements on simulated or tester data: gain, -3 dB point, harmonics, noise.

Every function takes plain arrays (a raw file's vectors, or a tester's samples)
and raises MeasureError rather than return a doubtful number: a value outside
the data, a record that is not uniformly stepped or holds no whole number of
periods, a sweep with no -3 dB point, a NaN.  FilterRefused (a MeasureError) is
the sanity check's refusal of a filter that must not be trimmed or reported.
"""

from __future__ import annotations

import math

import numpy as np

__all__ = [
    "MeasureError", "FilterRefused", "TARGET_DB", "F_REF", "F_TEST", "F_TARGET",
    "db", "diff_gain", "gain_at", "f3db", "harmonics", "integrated_noise_uvrms",
    "flicker_share_pct", "butterworth_fc", "check_filter", "phase_margin", "pair_q",
]

#: the -3 dB point: |H| = 1/sqrt(2), -3.0103 dB (the "-3.01 dB" of the specification)
TARGET_DB = 20.0 * math.log10(1.0 / math.sqrt(2.0))
F_REF = 1e3      # low-frequency reference of the gain ("DC"), Hz
F_TEST = 1e6     # the trim's test frequency, Hz
F_TARGET = 1e6   # the cutoff the trim aims at, Hz


class MeasureError(Exception):
    """A measurement that cannot be made on the data given."""


class FilterRefused(MeasureError):
    """The sanity check refuses the filter (sign-swapped, dead or far off)."""


def _trapezoid(y, x):
    """Trapezoid rule (numpy's trapz/trapezoid differ between versions)."""
    y = np.asarray(y)
    x = np.asarray(x, dtype=float)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def db(x) -> np.ndarray | float:
    """20 log10 |x|."""
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(x))


def _finite(name, *arrays, error=MeasureError):
    for a in arrays:
        if not np.all(np.isfinite(np.asarray(a))):
            raise error(f"{name}: data holds NaN or infinite values")


def diff_gain(plot, outp="outp", outn="outn", inp="inp_s", inn="inn_s"):
    """(frequency, H) with H = (v(outp) - v(outn)) / (v(inp) - v(inn)) from an AC plot."""
    freq = np.asarray(plot.scale, dtype=float)
    num = plot[f"v({outp})"] - plot[f"v({outn})"]
    den = plot[f"v({inp})"] - plot[f"v({inn})"]
    _finite("diff_gain", freq, num, den)
    if np.any(den == 0):
        raise MeasureError("diff_gain: the differential input is zero")
    return freq, num / den


def _sweep(name, freq, h, what, min_size):
    """freq and h as arrays of one complex sweep: finite, equal in length, at least min_size
    points, frequencies positive and rising, h nowhere zero."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    _finite(name, freq, h)
    if freq.ndim != 1 or freq.size != h.size or freq.size < min_size:
        raise MeasureError(f"{name}: frequency and {what} vectors differ in length or are too short")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{name}: frequencies must be positive and rising")
    if np.any(h == 0):
        raise MeasureError(f"{name}: the {what} is zero somewhere in the sweep")
    return freq, h


def gain_at(freq, h, f):
    """Complex gain at f, interpolated on log f (log |H| and unwrapped phase).

    f must lie inside the sweep; no extrapolation.
    """
    freq, h = _sweep("gain_at", freq, h, "gain", 1)
    lo, hi = freq[0], freq[-1]
    tol = 1e-9 * f
    if f < lo - tol or f > hi + tol:
        raise MeasureError(f"gain_at: {f:g} Hz is outside the sweep {lo:g} to {hi:g} Hz")
    lf = np.log10(freq)
    x = math.log10(min(max(f, lo), hi))
    mag = np.interp(x, lf, np.log(np.abs(h)))
    ph = np.interp(x, lf, np.unwrap(np.angle(h)))
    return complex(np.exp(mag) * np.exp(1j * ph))


def f3db(freq, h, f_ref=F_REF, drop_db=TARGET_DB):
    """First frequency above f_ref where |H/H(f_ref)| falls to drop_db (log-f interpolation)."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    g_ref = gain_at(freq, h, f_ref)
    rel = db(h) - db(g_ref)
    above = np.nonzero(freq > f_ref)[0]
    for i in above:
        if rel[i] <= drop_db:
            if i == 0 or freq[i - 1] < f_ref:
                # crossing between f_ref and the first point after it
                f0, r0 = f_ref, 0.0
            else:
                f0, r0 = freq[i - 1], rel[i - 1]
            f1, r1 = freq[i], rel[i]
            if r1 == r0:
                return float(f1)
            w = (drop_db - r0) / (r1 - r0)
            return float(10 ** (math.log10(f0) + w * (math.log10(f1) - math.log10(f0))))
    raise MeasureError(f"f3db: the gain does not fall by {-drop_db:.2f} dB up to {freq[-1]:g} Hz")


def pair_q(freq, h, f_max=3e6, f_norm=F_TARGET, max_resid=0.02, iterations=30):
    """Q and natural frequency of the complex pole pair of a lowpass response.

    The sweep up to f_max is fitted by H(s) = (b0 + b1 s) / (1 + a1 s + a2 s^2 + a3 s^3),
    s normalised to f_norm, in the Sanathanan-Koerner iteration with each point weighted
    by 1/|H| (relative error).  The third pole and the zero take up the pairs' excess
    phase and the next stage, so the pair is read alone: a |H| reading at -90 degrees
    would credit that excess phase to Q.  Returns (Q, f0 in Hz, largest relative residual).
    Raises MeasureError when the fit leaves more than max_resid, when the denominator has
    no complex pair or more than one, or when the pair is not in the left half plane.
    """
    freq, h = _sweep("pair_q", freq, h, "gain", 8)
    keep = freq <= f_max * (1 + 1e-9)
    if np.count_nonzero(keep) < 8:
        raise MeasureError(f"pair_q: fewer than 8 points up to {f_max:g} Hz")
    f, hk = freq[keep], h[keep]
    s = 1j * f / f_norm
    weight = 1.0 / np.abs(hk)
    den = np.ones_like(s)
    for _ in range(iterations):
        w = weight / np.abs(den)
        # b0 + b1 s - H (a1 s + a2 s^2 + a3 s^3) = H
        cols = np.column_stack((np.ones_like(s), s, -hk * s, -hk * s ** 2, -hk * s ** 3)) * w[:, None]
        rhs = hk * w
        a_mat = np.vstack((cols.real, cols.imag))
        b_vec = np.concatenate((rhs.real, rhs.imag))
        coef, *_ = np.linalg.lstsq(a_mat, b_vec, rcond=None)
        b0, b1, a1, a2, a3 = coef
        new_den = 1 + a1 * s + a2 * s ** 2 + a3 * s ** 3
        if np.any(new_den == 0):
            raise MeasureError("pair_q: the fitted denominator vanishes inside the sweep")
        settled = np.max(np.abs(new_den / den - 1)) < 1e-10
        den = new_den
        if settled:
            break
    if not np.all(np.isfinite(coef)):
        raise MeasureError("pair_q: the fit did not converge")
    fit = (b0 + b1 * s) / den
    resid = float(np.max(np.abs(fit / hk - 1)))
    if resid > max_resid:
        raise MeasureError(f"pair_q: the fit leaves {100 * resid:.2f} % of |H| "
                           f"(more than {100 * max_resid:.2f} %) up to {f_max:g} Hz")
    poles = np.roots([a3, a2, a1, 1.0])   # a zero a3 is stripped, leaving the quadratic
    pair = [p for p in poles if p.imag > 1e-9 * abs(p)]
    if len(pair) != 1:
        raise MeasureError(f"pair_q: the fit has {len(pair)} complex pole pairs, not one")
    p = complex(pair[0])
    if p.real >= 0:
        raise MeasureError("pair_q: the fitted pole pair is not in the left half plane")
    return float(abs(p) / (-2.0 * p.real)), float(abs(p) * f_norm), resid


def phase_margin(freq, loop):
    """(unity-gain frequency, phase margin in degrees) of a loop gain T(f).

    T is the return ratio with the sign that makes negative feedback positive at
    the lowest frequency (phase near 0 there); the margin is 180 + phase(T) where
    |T| crosses 1, on log |T| and the unwrapped phase interpolated in log f.  With
    several crossings the worst margin is returned, with its frequency.
    """
    freq, t = _sweep("phase_margin", freq, loop, "loop gain", 2)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"phase_margin: the loop gain has phase {phase[0]:.1f} deg at "
                           f"{freq[0]:g} Hz: positive feedback, or the wrong sign")
    if abs(t[0]) <= 1:
        raise MeasureError(f"phase_margin: loop gain {20 * math.log10(abs(t[0])):.1f} dB at "
                           f"{freq[0]:g} Hz, no unity-gain crossing above it")
    lf = np.log10(freq)
    lm = np.log10(np.abs(t))
    worst = None
    for i in np.nonzero(np.sign(lm[:-1]) != np.sign(lm[1:]))[0]:
        w = lm[i] / (lm[i] - lm[i + 1])
        fu = 10 ** (lf[i] + w * (lf[i + 1] - lf[i]))
        pm = 180.0 + phase[i] + w * (phase[i + 1] - phase[i])
        if worst is None or pm < worst[1]:
            worst = (float(fu), float(pm))
    if worst is None:
        raise MeasureError(f"phase_margin: |T| stays above 1 up to {freq[-1]:g} Hz")
    return worst


def harmonics(t, y, f0, t_start, periods, orders=(2, 3), step_tol=1e-6):
    """Harmonic levels of y from a uniformly stepped record over whole periods.

    Takes the first n = round(periods / f0 / dt) samples at or after t_start (dt the
    median step there), checks that n steps span exactly `periods` periods of f0
    (within 1e-6 of a step) and that every step of the record is dt (within
    step_tol of it), then
    reads the DFT bins of f0 and its harmonics.  With whole periods the bins fall
    on the tones exactly and no window is needed.

    Returns a dict: a1 (peak amplitude of the fundamental), vpp (2 a1) and
    hdN_dbc for each order N.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite("harmonics", t, y)
    if t.size != y.size or t.size < 8:
        raise MeasureError("harmonics: time and value vectors differ or are too short")
    if periods < 1 or int(periods) != periods:
        raise MeasureError("harmonics: the record must hold a whole number of periods")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("harmonics: time does not rise monotonically")
    # a point within a thousandth of a step before t_start counts as at t_start
    i0 = int(np.searchsorted(t, t_start - 1e-3 * float(np.median(np.diff(t)))))
    tt, yy = t[i0:], y[i0:]
    if tt.size < 8:
        raise MeasureError(f"harmonics: no data after the settling time {t_start:g} s")
    dt = float(np.median(np.diff(tt)))
    span = periods / f0
    n = int(round(span / dt)) if dt > 0 else 0
    if n < 8 or abs(n * dt - span) > 1e-6 * dt:
        raise MeasureError(f"harmonics: {periods} periods of {f0:g} Hz are not a whole number "
                           f"of {dt:g} s steps ({span / dt:.6f})")
    if n > tt.size:
        raise MeasureError(f"harmonics: the record holds {tt.size * dt * f0:.3f} periods after "
                           f"settling, {periods} needed")
    # every step inside the record (n samples, n - 1 steps) must be the same
    steps = np.diff(tt[:n])
    worst = float(np.max(np.abs(steps - dt)) / dt)
    if worst > step_tol:
        raise MeasureError(f"harmonics: the record is not uniformly stepped "
                           f"(a step differs from {dt:g} s by {worst:.2e} of it)")
    top = max(orders + (1,))
    if 2 * top * periods >= n:
        raise MeasureError("harmonics: the step is too coarse for the highest order")
    seg = yy[:n] - np.mean(yy[:n])
    m = np.arange(n)

    def bin_amp(k):
        return 2.0 / n * abs(np.sum(seg * np.exp(-2j * np.pi * k * periods * m / n)))

    a1 = bin_amp(1)
    if a1 <= 0:
        raise MeasureError("harmonics: no fundamental in the record")
    out = {"a1": a1, "vpp": 2.0 * a1}
    for k in orders:
        ak = bin_amp(k)
        out[f"hd{k}_dbc"] = float(20 * math.log10(max(ak, 1e-300) / a1))
    return out


def _band(freq, density, f_lo, f_hi):
    """Power density S = density^2 on [f_lo, f_hi], ends interpolated on log-log."""
    freq = np.asarray(freq, dtype=float)
    dens = np.asarray(density, dtype=float)
    _finite("noise", freq, dens)
    if freq.size < 2 or freq.size != dens.size:
        raise MeasureError("noise: frequency and density vectors differ or are too short")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("noise: frequencies must be positive and rising")
    if np.any(dens < 0):
        raise MeasureError("noise: negative noise density (a device model gives negative noise)")
    if freq[0] > f_lo * (1 + 1e-9) or freq[-1] < f_hi * (1 - 1e-9):
        raise MeasureError(f"noise: the sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover "
                           f"{f_lo:g} to {f_hi:g} Hz")
    s = dens ** 2
    lf = np.log(freq)
    ls = np.log(np.maximum(s, 1e-300))

    def at(f):
        return float(np.exp(np.interp(math.log(f), lf, ls)))

    inside = (freq > f_lo) & (freq < f_hi)
    ff = np.concatenate(([f_lo], freq[inside], [f_hi]))
    ss = np.concatenate(([at(f_lo)], s[inside], [at(f_hi)]))
    return ff, ss


def integrated_noise_uvrms(freq, density, f_lo=1e3, f_hi=2e6):
    """Integrated noise in uVrms: trapezoid on density^2 (V^2/Hz) from f_lo to f_hi."""
    ff, ss = _band(freq, density, f_lo, f_hi)
    return float(math.sqrt(_trapezoid(ss, ff)) * 1e6)


def flicker_share_pct(freq, density, f_lo=1e3, f_hi=2e6, fit_hi=1e5):
    """Share of the integrated noise power from 1/f noise, in percent.

    Method: below fit_hi (a tenth of the cutoff, where the filter's response is
    flat within 0.01 %) the output density is fitted as S(f) = a + b/f by least
    squares on the relative error.  At each frequency the 1/f part is taken as the
    fraction (b/f)/(a + b/f) of the simulated density, which assumes the white and
    the flicker noise pass the filter alike (both come mostly from the same
    transconductors); the share is that part's integral over the band against the
    whole.  A fit with b <= 0 (no flicker) gives 0.
    """
    ff, ss = _band(freq, density, f_lo, f_hi)
    sel = ff <= fit_hi
    if np.count_nonzero(sel) < 4:
        raise MeasureError("flicker: fewer than four points below the fit limit")
    f_fit, s_fit = ff[sel], ss[sel]
    if np.any(s_fit <= 0):
        raise MeasureError("flicker: zero noise density in the fit band")
    # minimise sum((a + b/f - S)/S)^2: rows [1/S, 1/(f S)] against 1
    a_mat = np.column_stack((1.0 / s_fit, 1.0 / (f_fit * s_fit)))
    (a, b), *_ = np.linalg.lstsq(a_mat, np.ones_like(s_fit), rcond=None)
    if b <= 0:
        return 0.0
    if a < 0:
        a = 0.0
    frac = (b / ff) / (a + b / ff)
    total = _trapezoid(ss, ff)
    return float(100.0 * _trapezoid(ss * frac, ff) / total)


def butterworth_fc(ratio, f_test=F_TEST):
    """Cutoff of a second-order Butterworth lowpass whose |H(f_test)/H(0)| is ratio.

    |H|^2 = 1 / (1 + (f/fc)^4).  Returns inf when ratio >= 1 (no fall at f_test)
    and 0 when ratio is 0.
    """
    r = abs(ratio)
    if not math.isfinite(r):
        raise MeasureError("butterworth_fc: ratio is not finite")
    if r >= 1.0:
        return math.inf
    if r == 0.0:
        return 0.0
    return f_test / (1.0 / r ** 2 - 1.0) ** 0.25


def check_filter(g_ref, g_test=None, *, f_test=F_TEST, f_target=F_TARGET,
                 far=1.5, min_ref_gain=0.1):
    """Sanity check of a measured filter; raises FilterRefused, else returns None.

    - sign-swapped: the low-frequency gain g_ref (complex, or a signed real) has a
      negative real part, i.e. its phase is nearer 180 than 0 degrees;
    - dead: |g_ref| < min_ref_gain (the macro's gain is near 0.85);
    - far off (when g_test, the gain at f_test, is given): the second-order
      Butterworth cutoff implied by |g_test/g_ref| lies outside f_target/far to
      f_target*far.  The trim spans about -29 %/+27 %, so with far = 1.5 a
      refused filter is beyond any code; a filter between the trim's reach and
      this bound is caught as out of range by the search.
    """
    try:
        g = complex(g_ref)
    except (TypeError, ValueError):
        raise FilterRefused(f"the reference gain {g_ref!r} is not a number") from None
    if not (math.isfinite(g.real) and math.isfinite(g.imag)):
        raise FilterRefused("the reference gain is not finite")
    if g.real < 0:
        phase = math.degrees(math.atan2(g.imag, g.real))
        raise FilterRefused(f"sign-swapped filter: the low-frequency gain has phase {phase:.1f} deg "
                            "(negative real part); check the differential wiring")
    if abs(g) < min_ref_gain:
        raise FilterRefused(f"dead filter: low-frequency gain {20 * math.log10(max(abs(g), 1e-300)):.1f} dB")
    if g_test is not None:
        try:
            gt = complex(g_test)
        except (TypeError, ValueError):
            raise FilterRefused(f"the test gain {g_test!r} is not a number") from None
        fc = butterworth_fc(abs(gt) / abs(g), f_test)
        if not (f_target / far <= fc <= f_target * far):
            raise FilterRefused(
                f"cutoff far off: |g({f_test:g} Hz)/g_ref| = {20 * math.log10(max(abs(gt) / abs(g), 1e-300)):.2f} dB "
                f"implies fc = {fc / 1e6:.3g} MHz, outside {f_target / far / 1e6:.3g} to "
                f"{f_target * far / 1e6:.3g} MHz that the trim could reach")
