"""tester/fit.py: odd-polynomial fits, harmonics of a curve, the second pole, admittances."""

import math

import numpy as np
import pytest

from tester.fit import (FitError, admittance, curve_harmonics, fit_odd, fit_pole, hd_dbc,
                        odd_part, poly_harmonics)
from tester.measure import harmonics

G1, G3, G5 = 12.6e-6, 10.4e-6, 120e-6
V = np.round(np.arange(-0.3, 0.3 + 1e-9, 2e-3), 12)


def cell(v, g1=G1, g3=G3, g5=0.0, even=0.0):
    return g1 * v + g3 * v ** 3 + g5 * v ** 5 + even * (1e-7 + 3e-6 * v ** 2)


def test_cubic_recovered_and_even_part_ignored():
    fit = fit_odd(V, cell(V, even=1.0), 0.1, 3)
    assert fit.coef[1] == pytest.approx(G1, rel=1e-9)
    assert fit.coef[3] == pytest.approx(G3, rel=1e-6)
    assert fit.resid_max < 1e-9
    assert fit.window == 0.1 and fit.points == 51


def test_factor_of_two_and_sign_are_seen():
    base = fit_odd(V, cell(V), 0.1, 3)
    double = fit_odd(V, cell(V, g3=2 * G3), 0.1, 3)
    assert double.coef[3] == pytest.approx(2 * base.coef[3], rel=1e-6)
    swapped = fit_odd(V, -cell(V), 0.1, 3)
    assert swapped.coef[1] == pytest.approx(-G1, rel=1e-9)
    # the same curve given from the top down
    assert fit_odd(V[::-1], cell(V)[::-1], 0.1, 3).coef[3] == pytest.approx(G3, rel=1e-6)


def test_fifth_order_term_and_cubic_residual():
    y = cell(V, g5=G5)
    fifth = fit_odd(V, y, 0.25, 5)
    assert fifth.coef[5] == pytest.approx(G5, rel=1e-6)
    assert fifth.resid_max < 1e-9
    cubic = fit_odd(V, y, 0.25, 3)
    # least squares on v, v^3 over [0, W] of g5 v^5: residual well above zero
    assert 1e-3 < cubic.resid_max < 0.1
    assert cubic.resid_rms < cubic.resid_max
    assert cubic.resid_db == pytest.approx(20 * math.log10(cubic.resid_max))


def test_window_sets_the_cubic():
    y = cell(V, g5=G5)
    narrow, wide = fit_odd(V, y, 0.05, 3), fit_odd(V, y, 0.2, 3)
    assert narrow.coef[3] < wide.coef[3]            # a wider window takes more of the g5 term
    assert narrow.coef[3] == pytest.approx(G3, rel=0.05)


def test_fit_refuses_bad_data():
    with pytest.raises(FitError, match="short of the window"):
        fit_odd(V, cell(V), 0.35, 3)
    with pytest.raises(FitError, match="points in the window"):
        fit_odd(V, cell(V), 0.005, 5)
    with pytest.raises(FitError, match="not odd"):
        fit_odd(V, cell(V), 0.1, 4)
    with pytest.raises(FitError, match="symmetric"):
        fit_odd(V + 0.01, cell(V), 0.1, 3)
    bad = cell(V)
    bad[10] = np.nan
    with pytest.raises(FitError, match="NaN"):
        fit_odd(V, bad, 0.1, 3)
    with pytest.raises(FitError, match="differ in length"):
        odd_part(V, cell(V)[:-1])


def test_odd_part():
    half, odd = odd_part(V, cell(V, even=1.0))
    assert half[0] == 0 and half[-1] == pytest.approx(0.3)
    assert np.allclose(odd, cell(half), rtol=0, atol=1e-18)


@pytest.mark.parametrize("amp", [0.025, 0.1, 0.2])
def test_polynomial_harmonics_match_the_curve_and_a_transient(amp):
    coef = {1: G1, 3: G3, 5: G5}
    poly = poly_harmonics(coef, amp)
    curve = curve_harmonics(V, cell(V, g5=G5), amp, (3, 5), points=8192)
    assert curve[1] == pytest.approx(poly[1], rel=1e-4)
    assert hd_dbc(curve, 3) == pytest.approx(hd_dbc(poly, 3), abs=0.05)
    if amp >= 0.1:      # at 25 mV the 2 mV grid's interpolation sets HD5 (-129 dBc)
        assert hd_dbc(curve, 5) == pytest.approx(hd_dbc(poly, 5), abs=0.2)
    t = np.arange(0, 130e-6, 5e-9)
    x = amp * np.sin(2 * np.pi * 100e3 * t)
    tran = harmonics(t, cell(x, g5=G5), 100e3, 20e-6, 10, orders=(3, 5))
    assert tran["hd3_dbc"] == pytest.approx(hd_dbc(poly, 3), abs=0.01)
    assert tran["hd5_dbc"] == pytest.approx(hd_dbc(poly, 5), abs=0.01)


def test_curve_harmonics_refuses_a_drive_outside_the_sweep():
    with pytest.raises(FitError, match="outside the sweep"):
        curve_harmonics(V, cell(V), 0.31)


def pole_data(fp, g=12.6e-6, sign=1.0):
    freq = np.logspace(3, 8, 101)
    return freq, sign * g / (1 + 1j * freq / fp)


def test_pole_recovered():
    freq, y = pole_data(19.3e6)
    fit = fit_pole(freq, y)
    assert fit.fp == pytest.approx(19.3e6, rel=1e-3)
    assert fit.phase_1mhz_deg == pytest.approx(-math.degrees(math.atan(1e6 / 19.3e6)), abs=0.01)
    assert fit.worst_deg < 0.01
    # half the pole frequency is twice the phase: not mistaken
    assert fit_pole(*pole_data(9.65e6)).fp == pytest.approx(9.65e6, rel=1e-3)
    # an inverting cell has the same pole
    assert fit_pole(*pole_data(19.3e6, sign=-1.0)).fp == pytest.approx(19.3e6, rel=1e-3)


def test_pole_refuses_a_leading_phase_and_short_data():
    freq, y = pole_data(19.3e6)
    with pytest.raises(FitError, match="lag"):
        fit_pole(freq, np.conj(y))
    with pytest.raises(FitError, match="fewer than three"):
        fit_pole(freq[:20], y[:20])
    with pytest.raises(FitError, match="zero"):
        fit_pole(freq, np.where(freq > 1e7, 0, y))


def test_admittance():
    freq = np.logspace(3, 8, 101)
    v = np.full(freq.size, 0.5 + 0j)
    i = v * (150e-9 + 2j * np.pi * freq * 36e-15)
    g, c = admittance(freq, i, v, 1e6)
    assert g == pytest.approx(150e-9, rel=1e-3)
    assert c == pytest.approx(36e-15, rel=1e-3)
    g, c = admittance(freq, i, v, 1e3)
    assert g == pytest.approx(150e-9, rel=1e-3)
