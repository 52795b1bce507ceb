"""tester/measure.py: gain, cutoff, harmonics, noise and the sanity check."""

import math

import numpy as np
import pytest

import make_cases
from tester.measure import (TARGET_DB, FilterRefused, MeasureError, check_filter, diff_gain, pair_q,
                            f3db, flicker_share_pct, gain_at, harmonics,
                            integrated_noise_uvrms, phase_margin)
from tester.raw import find_plot, read_raw

K_BOLTZMANN = 1.380649e-23


def trapezoid(y, x):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def exact_hd3_dbc(a3, amp):
    # y = x + a3 x^3, x = A sin: 3rd harmonic a3 A^3 / 4, fundamental A + 3 a3 A^3 / 4
    return 20 * math.log10(abs(a3 * amp ** 2 / 4) / abs(1 + 3 * a3 * amp ** 2 / 4))


@pytest.mark.parametrize("name", ["tran_cubic.bin.raw", "tran_cubic.ascii.raw"])
def test_synthetic_cubic_hd3(cases, name):
    tr = find_plot(read_raw(cases / name), "Transient")
    y = tr["v(outp)"] - tr["v(outn)"]
    got = harmonics(tr.scale, y, make_cases.F0, make_cases.SETTLE, make_cases.PERIODS)
    want = exact_hd3_dbc(make_cases.A3, make_cases.AMP)
    assert abs(got["hd3_dbc"] - want) < 0.1
    assert abs(got["hd3_dbc"] - want) < 1e-6          # exact bins: far better than asked
    assert got["hd2_dbc"] < -200                       # an odd function has no HD2
    a1 = make_cases.AMP * (1 + 3 * make_cases.A3 * make_cases.AMP ** 2 / 4)
    assert got["vpp"] == pytest.approx(2 * a1, rel=1e-9)


@pytest.mark.parametrize("a3, amp", [(0.7, 0.118), (-0.3, 0.2), (2.0, 0.05)])
def test_cubic_hd3_any_level(a3, amp):
    t = np.arange(0, 130e-6, 5e-9)
    x = amp * np.sin(2 * np.pi * 100e3 * t + 0.3)
    got = harmonics(t, x + a3 * x ** 3, 100e3, 20e-6, 10)
    assert got["hd3_dbc"] == pytest.approx(exact_hd3_dbc(a3, amp), abs=0.01)


def test_harmonics_refuses_bad_records():
    t = np.arange(0, 130e-6, 5e-9)
    y = np.sin(2 * np.pi * 100e3 * t)
    with pytest.raises(MeasureError, match="whole number"):
        harmonics(t, y, 99e3 + 123.0, 20e-6, 10)        # 10 periods are not whole steps
    with pytest.raises(MeasureError, match="periods"):
        harmonics(t, y, 100e3, 20e-6, 12)               # record too short
    bent = t.copy()
    bent[3000:] += 1e-9                                 # one step of 6 ns inside the record
    with pytest.raises(MeasureError, match="uniformly"):
        harmonics(bent, y, 100e3, 10e-6, 10)
    with pytest.raises(MeasureError, match="whole number of periods"):
        harmonics(t, y, 100e3, 20e-6, 2.5)
    y2 = y.copy()
    y2[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        harmonics(t, y2, 100e3, 20e-6, 10)


def test_real_ngspice_rc_cutoff_gain_and_tran(cases):
    plots = read_raw(cases / "rc_ngspice.bin.raw")
    freq, h = diff_gain(find_plot(plots, "AC"))
    # R = 2 x 1 kOhm in series with 79.5775 pF: fc = 1.000 MHz
    fc = 1 / (2 * math.pi * 2e3 * 79.5775e-12)
    assert f3db(freq, h) == pytest.approx(fc, rel=2e-3)   # first order on log-f interpolation
    g = gain_at(freq, h, 200e3)
    assert g == pytest.approx(1 / (1 + 1j * 200e3 / fc), rel=2e-3)
    tr = find_plot(plots, "Transient")
    out = harmonics(tr.scale, tr["v(outp)"] - tr["v(outn)"], 100e3, 20e-6, 2)
    assert out["vpp"] == pytest.approx(0.2 * abs(1 / (1 + 1j * 0.1e6 / fc)), rel=2e-3)
    assert out["hd3_dbc"] < -100


def test_real_ngspice_rc_noise(cases):
    nz = find_plot(read_raw(cases / "rc_ngspice.bin.raw"), "Noise Spectral Density")
    fc = 1 / (2 * math.pi * 2e3 * 79.5775e-12)
    # 4kTR of 2 kOhm, first-order lowpass: integral 4kTR fc (atan(fh/fc) - atan(fl/fc))
    p = 4 * K_BOLTZMANN * 300.15 * 2e3 * fc * (math.atan(2e6 / fc) - math.atan(1e3 / fc))
    # 20 points a decade: the trapezoid is within 0.2 % of the integral
    assert integrated_noise_uvrms(nz.scale, nz["onoise_spectrum"]) == pytest.approx(
        math.sqrt(p) * 1e6, rel=2e-3)


def test_gain_and_cutoff_of_butterworth_case(cases):
    freq, h = diff_gain(find_plot(read_raw(cases / "ac_butter.bin.raw"), "AC"))
    assert abs(gain_at(freq, h, 1e3)) == pytest.approx(0.85, rel=1e-6)
    assert f3db(freq, h) == pytest.approx(1e6, rel=1e-3)
    g1m = gain_at(freq, h, 1e6)
    assert 20 * math.log10(abs(g1m) / 0.85) == pytest.approx(TARGET_DB, abs=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        gain_at(freq, h, 20e6)
    q, f0, resid = pair_q(freq, h)
    assert q == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert f0 == pytest.approx(1e6, rel=1e-3)


def pair_with_real_pole(f, f0=1.2e6, q=0.6, f_pole=4e6, gain=0.85):
    s = 1j * np.asarray(f)
    return gain / ((s / f0) ** 2 + s / (f0 * q) + 1) / (1 + s / f_pole)


def test_pair_q_reads_the_pair_not_the_excess_phase():
    # |H| where the phase has fallen 90 degrees reads 0.69 on this response
    f = np.logspace(3, 7, 801)
    q, f0, resid = pair_q(f, pair_with_real_pole(f))
    assert q == pytest.approx(0.600, rel=5e-3)
    assert f0 == pytest.approx(1.2e6, rel=5e-3)


def test_pair_q_is_not_fooled_by_far_poles_and_a_zero():
    # poles at 27 and 50 MHz and a zero at 30 MHz, past the fit's 3 MHz, leave the pair
    f = np.logspace(3, 7, 801)
    s = 1j * f
    h = pair_with_real_pole(f, q=0.707) * (1 + s / 30e6) / (1 + s / 27e6) / (1 + s / 50e6)
    q, f0, resid = pair_q(f, h)
    assert q == pytest.approx(0.707, rel=5e-3)
    assert resid < 0.02


@pytest.mark.parametrize("q_true", [0.55, 0.6, 0.707, 0.8])
def test_pair_q_follows_q_in_both_directions(q_true):
    f = np.logspace(3, 7, 801)
    q, _, _ = pair_q(f, pair_with_real_pole(f, q=q_true))
    assert q == pytest.approx(q_true, rel=5e-3)


def test_pair_q_refuses_a_response_without_a_pair():
    # two real poles (Q 0.4) fit exactly but hold no complex pair
    f = np.logspace(3, 7, 801)
    s = 1j * f
    with pytest.raises(MeasureError, match="complex pole pairs"):
        pair_q(f, 0.85 / (1 + s / 0.5e6) / (1 + s / 2e6))


def test_pair_q_refuses_bad_data():
    f = np.logspace(3, 7, 801)
    h = pair_with_real_pole(f)
    h[300] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        pair_q(f, h)
    with pytest.raises(MeasureError, match="differ in length"):
        pair_q(f, pair_with_real_pole(f)[:-1])
    with pytest.raises(MeasureError, match="fewer than 8 points"):
        pair_q(np.logspace(6.6, 7, 20), pair_with_real_pole(np.logspace(6.6, 7, 20)))
    # a ripple the fit cannot follow: the residual check refuses the figure
    ragged = pair_with_real_pole(f) * (1 + 0.2 * np.sin(np.log(f) * 7))
    with pytest.raises(MeasureError, match="the fit leaves"):
        pair_q(f, ragged)


def test_f3db_needs_a_crossing():
    f = np.logspace(3, 5, 21)
    with pytest.raises(MeasureError, match="does not fall"):
        f3db(f, make_cases.butterworth(f))


def test_noise_white_and_flicker(cases):
    nz = find_plot(read_raw(cases / "noise_white_flicker.bin.raw"), "Noise Spectral Density")
    f, d = nz.scale, nz["onoise_spectrum"]
    na, nb = make_cases.NA, make_cases.NB
    p_white = na * (2e6 - 1e3)
    p_flick = nb * math.log(2e6 / 1e3)
    assert integrated_noise_uvrms(f, d) == pytest.approx(math.sqrt(p_white + p_flick) * 1e6,
                                                         rel=1e-3)
    assert flicker_share_pct(f, d) == pytest.approx(100 * p_flick / (p_white + p_flick),
                                                    rel=1e-3)
    flat = np.full_like(f, 40e-9)
    assert integrated_noise_uvrms(f, flat) == pytest.approx(40e-9 * math.sqrt(2e6 - 1e3) * 1e6,
                                                            rel=1e-12)
    assert flicker_share_pct(f, flat) == pytest.approx(0.0, abs=1e-6)


def test_flicker_through_a_filter():
    # density shaped by the Butterworth: the share is the 1/f part's, filtered alike
    f = np.logspace(3, 7, 401)
    h2 = abs(make_cases.butterworth(f, gain=1.0)) ** 2
    s = (1e-15 + 3e-11 / f) * h2
    ff = np.logspace(3, math.log10(2e6), 200001)
    hh = abs(make_cases.butterworth(ff, gain=1.0)) ** 2
    pf = trapezoid(3e-11 / ff * hh, ff)
    pt = trapezoid((1e-15 + 3e-11 / ff) * hh, ff)
    assert flicker_share_pct(f, np.sqrt(s)) == pytest.approx(100 * pf / pt, rel=5e-3)


def test_noise_refuses_short_sweep_and_negative_density():
    f = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="cover"):
        integrated_noise_uvrms(f, np.ones_like(f) * 1e-8)
    f = np.logspace(3, 7, 41)
    d = np.ones_like(f) * 1e-8
    d[5] = -1e-9
    with pytest.raises(MeasureError, match="negative"):
        integrated_noise_uvrms(f, d)


def test_sanity_check_sign_swapped():
    check_filter(0.85 + 0.001j)
    with pytest.raises(FilterRefused, match="sign-swapped"):
        check_filter(-0.85 - 0.001j)                       # phase near 180 degrees
    with pytest.raises(FilterRefused, match="sign-swapped"):
        check_filter(0.85 * np.exp(1j * math.radians(120)))   # negative real part
    with pytest.raises(FilterRefused, match="sign-swapped"):
        check_filter(-0.85)                                 # a signed real gain
    with pytest.raises(FilterRefused, match="dead"):
        check_filter(1e-3)


@pytest.mark.parametrize("fc, refused", [(1e6, False), (1.3e6, False), (0.75e6, False),
                                         (2e6, True), (0.5e6, True)])
def test_sanity_check_cutoff_far_off(fc, refused):
    g0 = 0.85
    g1m = make_cases.butterworth(np.array([1e6]), fc=fc)[0]
    if refused:
        with pytest.raises(FilterRefused, match="far off"):
            check_filter(g0, g1m)
    else:
        check_filter(g0, g1m)


def one_pole_loop(freq, a0=1000.0, pole=1e3, delay=100e-9, sign=1.0):
    return sign * a0 / (1 + 1j * freq / pole) * np.exp(-2j * np.pi * freq * delay)


def test_phase_margin_known_loop():
    # one pole and a delay: |T| = 1 at pole sqrt(a0^2 - 1), the delay adds 360 fu tau of lag
    freq = np.logspace(2, 9, 281)
    fu_want = 1e3 * math.sqrt(1000.0 ** 2 - 1)
    pm_want = 180 - math.degrees(math.atan(fu_want / 1e3)) - 360 * fu_want * 100e-9
    fu, pm = phase_margin(freq, one_pole_loop(freq))
    assert fu == pytest.approx(fu_want, rel=2e-3)
    assert pm == pytest.approx(pm_want, abs=0.2)        # 54.06 deg
    fu2, pm2 = phase_margin(freq, one_pole_loop(freq, delay=200e-9))
    assert pm2 == pytest.approx(pm_want - 36, abs=0.2)  # twice the delay, twice its lag


def test_phase_margin_takes_the_worst_crossing():
    # a loop that dips under 1 and comes back: three crossings, the last one the worst
    freq = np.logspace(3, 8, 501)
    dip = (1 + 1j * freq / 3e4) / (1 + 1j * freq / 1e4)
    t = 2.0 * dip ** 2 / (1 + 1j * freq / 3e6) ** 2 * (1 + 1j * freq / 1e5) ** 2 / (1 + 1j * freq / 1e6) ** 2
    fu, pm = phase_margin(freq, t)
    mags = np.abs(t)
    crossings = np.nonzero(np.sign(mags[:-1] - 1) != np.sign(mags[1:] - 1))[0]
    assert len(crossings) >= 3
    pms = [180 + math.degrees(np.angle(t[i])) for i in crossings]
    assert pm == pytest.approx(min(pms), abs=1.0)
    assert fu == pytest.approx(freq[crossings[int(np.argmin(pms))]], rel=0.05)


def test_phase_margin_refuses_bad_loops():
    freq = np.logspace(2, 9, 281)
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(freq, one_pole_loop(freq, sign=-1.0))
    with pytest.raises(MeasureError, match="no unity-gain"):
        phase_margin(freq, one_pole_loop(freq, a0=0.5))
    with pytest.raises(MeasureError, match="stays above"):
        phase_margin(freq[:100], one_pole_loop(freq[:100]))
    bad = one_pole_loop(freq)
    bad[40] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        phase_margin(freq, bad)
    with pytest.raises(MeasureError, match="differ"):
        phase_margin(freq[:-1], one_pole_loop(freq))
