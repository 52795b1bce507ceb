"""The trim register's load sequence (tester/trim.py's final write) and tester/logic.py."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from tester.logic import (PEDESTAL, UNIT_NA, DacCheck, LogicError, Load, check_dac, load_plan,
                          pwl, read_bench, read_reset)
from tester.trim import TrimOutOfRange, TrimStepFailed, trim

ROOT = Path(__file__).resolve().parent.parent


class Register:
    """The trim register as the tester sees it: measure() reads the filter at the held code."""

    def __init__(self, fc16, stuck_low=0):
        self.fc16, self.stuck_low = fc16, stuck_low
        self.held = 16
        self.loads = []

    def load(self, code):
        self.loads.append(code)
        self.held = code & ~self.stuck_low
        return self.held

    def measure(self, code):
        self.load(code)
        fc = self.fc16 * (40 + self.held) / 56

        def gain(freq):
            return 1 / math.sqrt(1 + (freq / fc) ** 4)

        return gain(1e3), gain(1e6)


def search(register, tmp_path, final_write=True):
    return trim(register.measure, tmp_path / "trim.log",
                load=register.load if final_write else None)


# Final write

def test_without_final_write_the_register_keeps_the_last_trial(tmp_path):
    register = Register(1.077e6)
    result = search(register, tmp_path, final_write=False)
    assert (result.code, register.loads, register.held) == (12, [16, 8, 12, 10, 11], 11)


def test_final_write_leaves_the_chosen_code(tmp_path):
    register = Register(1.077e6)
    result = search(register, tmp_path)
    assert (result.code, register.loads[-1], register.held) == (12, 12, 12)
    assert "WRITE code 12, read back 12" in (tmp_path / "trim.log").read_text()


@pytest.mark.parametrize("fc16, chosen, last", [(1.211e6, 6, 7), (1.173e6, 8, 7)])
def test_chosen_code_next_to_the_last_trial(tmp_path, fc16, chosen, last):
    register = Register(fc16)
    result = search(register, tmp_path)
    assert (result.code, register.loads[-2], register.held) == (chosen, last, chosen)


def test_every_die_of_a_scan_ends_on_its_chosen_code(tmp_path):
    for index in range(400):
        register = Register(0.75e6 + index * 0.5e6 / 400)
        try:
            result = search(register, tmp_path)
        except TrimOutOfRange as out:
            assert register.held == out.code
        else:
            assert register.held == result.code


@pytest.mark.parametrize("fc16, end", [(0.70e6, 31), (1.45e6, 0)])
def test_out_of_range_writes_the_end_code(tmp_path, fc16, end):
    register = Register(fc16)
    with pytest.raises(TrimOutOfRange) as out:
        search(register, tmp_path)
    assert (out.value.code, register.loads[-1], register.held) == (end, end, end)


def test_read_back_that_differs_fails(tmp_path):
    register = Register(1.077e6, stuck_low=0b00100)
    with pytest.raises(TrimStepFailed, match="read back"):
        search(register, tmp_path)


def test_testbench_dies_agree_with_the_procedure(tmp_path):
    text = (ROOT / "rtl" / "tb" / "trim_reg_tb.sv").read_text()
    rows = re.findall(r'^\s*trim_die\("(\w+)",\s*([\d.e+-]+),\s*"(\w+)",\s*(\d+),\s*(\d+)\);', text, re.M)
    assert len(rows) == 7
    statuses = set()
    for name, fc16, status, chosen, last in rows:
        register = Register(float(fc16))
        try:
            result = search(register, tmp_path, final_write=False)
            got = ("trimmed", result.code)
        except TrimOutOfRange as out:
            got = ({"top": "top", "bottom": "bottom"}[out.end], out.code)
        assert got == (status, int(chosen)), name
        assert register.loads[-1] == int(last), name
        statuses.add(status)
    assert statuses == {"trimmed", "top", "bottom"}


# Icarus output

BENCH_OK = """die tt fc16 = 1.0770 MHz: trimmed, chosen 12, last tried 11, register 12
dies = 7
checks = 156
failures = 0
trim_reg_tb done
"""


def test_bench_output_read():
    assert read_bench(BENCH_OK) == {"dies": 7, "checks": 156, "failures": 0}


def test_bench_failures_counted():
    text = "FAIL at 10.0 ns: reset\nFAIL at 20.0 ns: load\n" + BENCH_OK.replace("failures = 0", "failures = 2")
    assert read_bench(text)["failures"] == 2


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("trim_reg_tb done\n", ""),
    lambda text: text.replace("failures = 0\n", ""),
    lambda text: text.replace("failures = 0", "failures = x"),
    lambda text: text.replace("failures = 0", "failures = 0\nfailures = 0"),
    lambda text: text.replace("checks = 156", "checks = 0"),
    lambda text: "FAIL at 1.0 ns: hold\n" + text,
    lambda text: "",
])
def test_damaged_bench_output_fails(damage):
    with pytest.raises(LogicError):
        read_bench(damage(BENCH_OK))


RESET_OK = """before reset: trim = xxxxx (5 unknown)
samples = 7
unknown_outputs = 0
wrong_codes = 0
trim_reg_reset_tb done
"""


def test_reset_output_read():
    assert read_reset(RESET_OK)["unknown_outputs"] == 0
    text = RESET_OK.replace("unknown_outputs = 0", "unknown_outputs = 35").replace("wrong_codes = 0", "wrong_codes = 7")
    assert read_reset(text) == {"samples": 7, "unknown_outputs": 35, "wrong_codes": 7}


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("trim_reg_reset_tb done\n", ""),
    lambda text: text.replace("unknown_outputs = 0\n", ""),
    lambda text: text.replace("unknown_outputs = 0", "unknown_outputs = -1"),
    lambda text: text.replace("samples = 7", "samples = 0"),
])
def test_damaged_reset_output_fails(damage):
    with pytest.raises(LogicError):
        read_reset(damage(RESET_OK))


# DAC check of the d_cosim run

def windows(codes=(16, 1, 2, 4, 8, 16)):
    return [Load(code, 4.0 * index + 3.0, 4.0 * index + 4.0, "load") for index, code in enumerate(codes)]


def law(codes, unit_na=77.0):
    return [unit_na * (PEDESTAL + code) for code in codes]


def test_dac_law_passes():
    check = DacCheck(windows(), law([16, 1, 2, 4, 8, 16]))
    assert (check.checks, check.failures) == (7, 0)
    assert check.unit_na == pytest.approx(77.0)


def test_dac_msb_first_wiring_fails():
    reversed_codes = [1, 16, 8, 4, 2, 1]   # what the DAC sees from codes 16, 1, 2, 4, 8, 16
    check = DacCheck(windows(), law(reversed_codes))
    assert check.failures >= 4


def test_dac_one_unit_off_fails():
    currents = law([16, 1, 2, 4, 8, 16])
    currents[2] += 77.0
    assert DacCheck(windows(), currents).failures == 1


def test_dac_unit_twice_too_large_fails():
    check = DacCheck(windows(), law([16, 1, 2, 4, 8, 16], unit_na=2 * UNIT_NA))
    assert check.failures == 1 and "fitted unit" in check.lines[-1]


@pytest.mark.parametrize("currents", [[1.0] * 5, [float("nan")] + [4000.0] * 5, [-4000.0] * 6])
def test_dac_bad_currents_fail(currents):
    with pytest.raises(LogicError):
        DacCheck(windows(), currents)


def test_window_averages_of_a_transient():
    codes = [16, 1, 2, 4, 8, 16]
    time = np.linspace(0, 24e-6, 24001)
    current = np.zeros_like(time)
    for index, code in enumerate(codes):
        inside = (time >= 4e-6 * index) & (time < 4e-6 * (index + 1))
        current[inside] = 77e-9 * (PEDESTAL + code)
    current[time < 1e-6] = 0   # settling, outside every window
    check = check_dac(windows(codes), time, current)
    assert check.failures == 0
    assert check.currents_na[1] == pytest.approx(77.0 * (PEDESTAL + 1), rel=1e-3)


def test_transient_that_ends_early_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(LogicError, match="ends"):
        check_dac(windows(), time, np.full_like(time, 4e-6))


# Tester pins

def test_load_plan_clocks_each_code_once():
    events, plan = load_plan(codes=(1, 2), window_us=4.0, settle_us=3.0)
    rises = [time for time, level in events["clk"] if level == 1]
    assert rises == [4.0, 8.0]
    assert [w.code for w in plan] == [16, 1, 2]
    assert (plan[1].start_us, plan[1].end_us) == (7.0, 8.0)
    assert [level for time, level in events["rst_n"]] == [1, 0, 1]
    assert events["data1"][-1] == (8.0 - 0.1, 1) and events["data0"][-1] == (8.0 - 0.1, 0)


def test_pwl_edges():
    text = pwl([(0.0, 0), (1.0, 1), (2.0, 1), (3.0, 0)], 1.8, edge_ns=1.0)
    values = [float(v) for v in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert levels == [0, 0, 1.8, 1.8, 0]
    assert times[2] - times[1] == pytest.approx(1e-9)
