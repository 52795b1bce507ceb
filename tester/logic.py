"""The trim register's logic bench: Icarus output, tester pins and the d_cosim DAC check."""

from __future__ import annotations

import re

import numpy as np

from .measure import _trapezoid

__all__ = ["LogicError", "read_figures", "read_bench", "read_reset", "Load", "load_plan",
           "pwl", "UNIT_NA", "PEDESTAL", "UNIT_TOLERANCE", "SCALE_TOLERANCE",
           "check_dac", "DacCheck"]

UNIT_NA = 75.0          # the DAC's unit current
PEDESTAL = 42           # units always on
UNIT_TOLERANCE = 0.5    # a code may read at most half a unit off the fitted law
SCALE_TOLERANCE = 0.10  # the fitted unit within 10 % of 75 nA (reference spread)

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?\d+)\s*$")


class LogicError(Exception):
    """A logic bench gave no usable result: a tool failed or a line is missing."""


def read_figures(text, names, done):
    """{name: int} of the 'name = integer' lines in text, each of names exactly once.

    done is the line the bench prints last; without it the run did not finish.
    """
    lines = text.splitlines()
    if not any(line.strip() == done for line in lines):
        raise LogicError(f"the bench did not print '{done}': it did not finish")
    found = {}
    for line in lines:
        match = _FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise LogicError(f"'{match[1]}' printed twice")
            found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no line '{missing[0]} = integer' in the bench's output")
    if any(value < 0 for value in found.values()):
        raise LogicError(f"a negative count in {found}")
    return found


def read_bench(text):
    """checks, failures and dies of rtl/tb/trim_reg_tb.sv."""
    found = read_figures(text, ("dies", "checks", "failures"), "trim_reg_tb done")
    if found["checks"] == 0 or found["dies"] == 0:
        raise LogicError("the bench made no check")
    fail_lines = sum(line.startswith("FAIL") for line in text.splitlines())
    if fail_lines != found["failures"]:
        raise LogicError(f"{fail_lines} FAIL lines against failures = {found['failures']}")
    return found


def read_reset(text):
    """samples, unknown_outputs and wrong_codes of rtl/tb/trim_reg_reset_tb.sv."""
    found = read_figures(text, ("samples", "unknown_outputs", "wrong_codes"),
                         "trim_reg_reset_tb done")
    if found["samples"] == 0:
        raise LogicError("the reset test took no sample")
    return found


class Load:
    """One window of the d_cosim run: the code the register should hold, and when."""

    def __init__(self, code, start_us, end_us, how):
        self.code, self.start_us, self.end_us, self.how = code, start_us, end_us, how


def load_plan(codes=(1, 2, 4, 8, 16), window_us=4.0, settle_us=3.0):
    """Tester pin events and the measuring windows.

    The first window holds the reset code 16, then each code is loaded by one clock
    pulse at the start of its window. Returns (events, windows), events as
    {pin: [(time_us, level 0 or 1)]} for clk, rst_n, trim_we and data0..data4.
    """
    events = {pin: [(0.0, 0)] for pin in ("clk", "trim_we", *(f"data{b}" for b in range(5)))}
    events["rst_n"] = [(0.0, 1), (0.05, 0), (0.5, 1)]
    windows = [Load(16, settle_us, window_us, "reset")]
    for index, code in enumerate(codes, start=1):
        edge = index * window_us
        for bit in range(5):
            events[f"data{bit}"].append((edge - 0.1, code >> bit & 1))
        events["trim_we"] += [(edge - 0.1, 1), (edge + 0.05, 0)]
        events["clk"] += [(edge, 1), (edge + 0.025, 0)]
        windows.append(Load(code, edge + settle_us, edge + window_us, "load"))
    return events, windows


def pwl(changes, high, edge_ns=1.0):
    """A PWL list for a pin's (time_us, level) changes with edge_ns ramps."""
    points = []
    level = changes[0][1]
    points.append((0.0, level * high))
    for time_us, new in changes[1:]:
        if new == level:
            continue
        start = time_us * 1e-6
        points += [(start, level * high), (start + edge_ns * 1e-9, new * high)]
        level = new
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


class DacCheck:
    """I_DAC read in each window against (PEDESTAL + code) units of a fitted unit current."""

    def __init__(self, windows, currents_na):
        if len(windows) != len(currents_na) or not windows:
            raise LogicError("one current for each window is needed")
        currents = np.asarray(currents_na, dtype=float)
        if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
            raise LogicError(f"DAC currents not positive and finite: {currents_na}")
        units = np.array([PEDESTAL + w.code for w in windows], dtype=float)
        self.windows = windows
        self.currents_na = currents
        self.unit_na = float(np.dot(currents, units) / np.dot(units, units))
        self.units_read = currents / self.unit_na
        self.unit_errors = self.units_read - units
        self.lines = []
        self.checks = 0
        self.failures = 0
        for window, read, error in zip(windows, self.units_read, self.unit_errors):
            self._check(abs(error) <= UNIT_TOLERANCE,
                        f"code {window.code} ({window.how}): {read:.2f} units read, "
                        f"{PEDESTAL + window.code} expected ({error:+.2f})")
        self._check(abs(self.unit_na / UNIT_NA - 1.0) <= SCALE_TOLERANCE,
                    f"fitted unit {self.unit_na:.2f} nA against {UNIT_NA:g} nA")

    def _check(self, ok, text):
        self.checks += 1
        self.failures += not ok
        self.lines.append(("ok   " if ok else "FAIL ") + text)


def check_dac(windows, time_s, current_a):
    """DacCheck from a transient's time and current vectors (average over each window)."""
    time_s = np.asarray(time_s, dtype=float)
    current_a = np.asarray(current_a, dtype=float)
    if time_s.shape != current_a.shape or time_s.size < 2:
        raise LogicError("the transient has no current vector")
    averages = []
    for window in windows:
        start, end = window.start_us * 1e-6, window.end_us * 1e-6
        if time_s[-1] < end * (1 - 1e-9):
            raise LogicError(f"the transient ends at {time_s[-1] * 1e6:.3f} us, before {window.end_us} us")
        inside = (time_s >= start) & (time_s <= end)
        if np.count_nonzero(inside) < 2:
            raise LogicError(f"no points in the window {window.start_us} to {window.end_us} us")
        t, i = time_s[inside], current_a[inside]
        averages.append(_trapezoid(i, t) / (t[-1] - t[0]) * 1e9)
    return DacCheck(windows, averages)
