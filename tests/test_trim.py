"""tester/trim.py: the binary search, DR-7's neighbours, out of range, failures."""

import math

import numpy as np
import pytest

import make_cases
from tester.measure import TARGET_DB
from tester.trim import TrimOutOfRange, TrimRefused, TrimStepFailed, trim


class Table:
    """measure(code) from a ratio in dB per code; records the codes asked for."""

    def __init__(self, ratio_db, g_ref=0.85):
        self.ratio_db = ratio_db
        self.g_ref = g_ref
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        return self.g_ref, self.g_ref * 10 ** (self.ratio_db(code) / 20)


def linear(c_star, slope=0.15):
    """Ratio rising with the code, crossing the target at code c_star."""
    return lambda code: TARGET_DB + slope * (code - c_star)


class Filter:
    """A Butterworth macro whose cutoff is fc16 (38 + code) / 54: a linear trim law on 38 units."""

    def __init__(self, fc16, sign=1.0, magnitudes=False):
        self.fc16, self.sign, self.magnitudes = fc16, sign, magnitudes
        self.asked = []

    def fc(self, code):
        return self.fc16 * (38 + code) / 54

    def ratio_db(self, code):
        return 20 * math.log10(abs(make_cases.butterworth(np.array([1e6]), fc=self.fc(code),
                                                          gain=1.0)[0]))

    def __call__(self, code):
        self.asked.append(code)
        f = np.array([1e3, 1e6])
        g = self.sign * make_cases.butterworth(f, fc=self.fc(code))
        return (abs(g[0]), abs(g[1])) if self.magnitudes else (g[0], g[1])


def test_dr7_final_19_compares_20_and_keeps_20_when_nearer(tmp_path):
    m = Table(linear(19.7))             # 19 is 0.7 steps off, 20 only 0.3
    res = trim(m, tmp_path / "trim.log")
    assert m.asked == [16, 24, 20, 18, 19]
    assert res.code == 20
    log = (tmp_path / "trim.log").read_text()
    assert "compare code 19" in log and "with code 20" in log and "keep 20" in log


def test_dr7_final_19_kept_when_nearer(tmp_path):
    m = Table(linear(19.3))
    assert trim(m, tmp_path / "trim.log").code == 19
    assert m.asked == [16, 24, 20, 18, 19]


def test_dr7_final_20_does_not_become_21(tmp_path):
    m = Table(linear(20.3))             # trials 16, 24, 20, 22, 21: final 20, 20 nearer
    res = trim(m, tmp_path / "trim.log")
    assert m.asked == [16, 24, 20, 22, 21]
    assert res.code == 20
    m = Table(linear(20.7))             # and 21 is kept when it is the nearer
    assert trim(m, tmp_path / "trim2.log").code == 21


def test_tie_keeps_the_lower_code(tmp_path):
    assert trim(Table(linear(19.5)), tmp_path / "t.log").code == 19


@pytest.mark.parametrize("fc16", np.linspace(0.80e6, 1.38e6, 59))
def test_search_returns_the_nearest_code_of_all_32(tmp_path, fc16):
    f = Filter(fc16)
    res = trim(f, tmp_path / "trim.log")
    best = min(range(32), key=lambda c: (abs(f.ratio_db(c) - TARGET_DB), c))
    assert res.code == best
    assert len(set(f.asked)) == len(f.asked) <= 6        # five decisions, code 0 at most


def test_magnitudes_are_accepted(tmp_path):
    a = trim(Filter(1.1e6), tmp_path / "a.log").code
    assert trim(Filter(1.1e6, magnitudes=True), tmp_path / "b.log").code == a


def test_out_of_range_at_the_top(tmp_path):
    f = Filter(0.77e6)                 # code 31 reaches only 0.989 MHz
    with pytest.raises(TrimOutOfRange) as info:
        trim(f, tmp_path / "trim.log")
    assert info.value.end == "top" and info.value.code == 31
    assert f.asked == [16, 24, 28, 30, 31]
    assert "OUT OF RANGE" in (tmp_path / "trim.log").read_text()


def test_out_of_range_at_the_bottom_measures_code_0(tmp_path):
    f = Filter(1.45e6)                 # code 0 still gives 1.02 MHz
    with pytest.raises(TrimOutOfRange) as info:
        trim(f, tmp_path / "trim.log", far=2.0)
    assert info.value.end == "bottom" and info.value.code == 0
    assert f.asked == [16, 8, 4, 2, 1, 0]


def test_code_0_in_range_is_returned(tmp_path):
    f = Filter(1.41e6)                 # code 0 gives 0.992 MHz, code 1 1.018 MHz
    res = trim(f, tmp_path / "trim.log")
    assert f.asked == [16, 8, 4, 2, 1, 0]
    assert res.code == 0


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_twice_or_half_the_cutoff_is_caught(tmp_path, factor):
    # refused at the first step by the sanity check ...
    with pytest.raises(TrimRefused, match="far off"):
        trim(Filter(1e6 * factor), tmp_path / "a.log")
    # ... and, without that check, still no code: out of range
    with pytest.raises(TrimOutOfRange):
        trim(Filter(1e6 * factor), tmp_path / "b.log", far=math.inf)


def test_swapped_differential_sign_is_refused(tmp_path):
    f = Filter(1e6, sign=-1.0)
    with pytest.raises(TrimRefused, match="sign-swapped"):
        trim(f, tmp_path / "trim.log")
    assert f.asked == [16]
    assert "refused" in (tmp_path / "trim.log").read_text()


@pytest.mark.parametrize("bad", [None, (None, 0.5), (0.85, None), (float("nan"), 0.5),
                                 (0.85, complex("nan+0j")), (0.0, 0.5), "raise", (0.85,)])
def test_a_failed_step_fails_the_trim(tmp_path, bad):
    good = Filter(1.05e6)

    def measure(code):
        if len(good.asked) == 2:        # the third step fails
            good.asked.append(code)
            if bad == "raise":
                raise RuntimeError("ngspice died")
            return bad
        return good(code)

    with pytest.raises(TrimStepFailed) as info:
        trim(measure, tmp_path / "trim.log")
    assert "step 3" in str(info.value)
    log = (tmp_path / "trim.log").read_text()
    assert "step failed" in log and "FINAL" not in log


def test_every_step_is_logged(tmp_path):
    f = Filter(1.12e6)
    res = trim(f, tmp_path / "run" / "trim.log")
    lines = (tmp_path / "run" / "trim.log").read_text().splitlines()
    steps = [ln for ln in lines if ln and ln[0] == " "]
    assert len(steps) == len(res.steps) == len(f.asked)
    for ln, s in zip(steps, res.steps):
        fields = ln.split()
        assert int(fields[0]) == s.n and int(fields[1]) == s.code
        assert float(fields[2]) == pytest.approx(s.g_ref_db, abs=1e-3)
        assert float(fields[3]) == pytest.approx(s.g_1m_db, abs=1e-3)
        assert float(fields[4]) == pytest.approx(s.ratio_db, abs=1e-3)
        assert "target" in ln
    assert lines[-2].startswith("compare code")
    assert lines[-1] == f"FINAL code {res.code} ratio {res.ratio_db:.3f} dB after {len(f.asked)} measurements"
