"""The command benches' plumbing, with a fake simulator in place of ngspice.

The fake reads the deck that a bench wrote (trim code, analysis, sine amplitude)
and writes the raw file that a Butterworth macro with cutoff fc16 (38 + code)/54
would give, in ngspice's format (tests/cases/make_cases.write_raw).  So the
benches' decks, trim, measurement and printing run as under signoff, and a
missing or garbled raw file, a failed simulation or a bad filter can be planted
at any run.
"""

import importlib.util
import math
import re

import numpy as np
import pytest

import make_cases
from tester.bench import fixture, trim_header
from tester.fit import biquad_hd3
from tester.model import OP_NODES
from tester.ngspice import NgspiceError

from conftest import ROOT


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


class FakeSim:
    """Stands in for tester.ngspice.run."""

    def __init__(self, fc16=1.07e6, sign=1.0, a3=-0.7, fail_at=None, how=None, noise=40e-9,
                 cell_r=0.8, buf_a3=-0.01):
        self.fc16, self.sign, self.a3, self.noise = fc16, sign, a3, noise
        self.cell_r, self.buf_a3 = cell_r, buf_a3
        self.fail_at, self.how = fail_at, how
        self.decks = []

    def fc(self, code):
        return self.fc16 * (38 + code) / 54

    def __call__(self, text, run_dir, name):
        self.decks.append((name, text))
        raw = run_dir / f"{name}.raw"
        if raw.exists():
            raw.unlink()                # as tester.ngspice.run does
        if self.fail_at is not None and len(self.decks) - 1 == self.fail_at:
            if self.how == "missing":
                return raw
            if self.how == "garbled":
                raw.write_bytes(b"Title: made by tests/test_benches.py\nPlotname: AC Analysis\n"
                                b"Flags: complex\nNo. Variables: x\nNo. Points: 3\nBinary:\n")
                return raw
            if self.how == "truncated":
                make_cases.write_raw(raw, [make_cases.ac_plot()])
                raw.write_bytes(raw.read_bytes()[:-100])
                return raw
            raise NgspiceError("ngspice failed (planted)")
        if name.startswith("op_code") and ".op" in text and ".ac" not in text:
            names = [f"v({n})" for n in OP_NODES]
            make_cases.write_raw(raw, [("Operating Point", [(n, "voltage") for n in names],
                                        np.full((1, len(names)), 0.9))])
            return raw
        if name == "blocks":
            return self.blocks(raw)
        code = sum(1 << b for b in range(5)
                   if re.search(rf"^vtrim{b} trim{b} 0 \{{vdd\}}$", text, re.M))
        fc = self.fc(code)

        def h(f):
            return self.sign * make_cases.butterworth(f, fc=fc)

        m = re.search(r"^\.ac dec (\d+) (\S+) (\S+)$", text, re.M)
        if m:
            n = int(m.group(1))
            freq = np.logspace(3, 6 if m.group(3) == "1meg" else 7,
                               (3 if m.group(3) == "1meg" else 4) * n + 1)
            make_cases.write_raw(raw, [make_cases.ac_plot(h, freq)])
            return raw
        if ".noise" in text:
            f = np.logspace(3, 7, 401)
            d = self.noise * abs(make_cases.butterworth(f, fc=fc, gain=1.0))
            make_cases.write_raw(raw, [("Noise Spectral Density Curves",
                                        [("frequency", "frequency"),
                                         ("onoise_spectrum", "voltage-density"),
                                         ("inoise_spectrum", "voltage-density")],
                                        np.column_stack((f, d, d)))])
            return raw
        m = re.search(r"^\.tran (\S+) (\S+) (\S+) (\S+)$", text, re.M)
        assert m, "unknown analysis"
        step, stop, start = (float(m.group(i)) for i in (1, 2, 3))
        ap, f0 = (float(x) for x in re.search(r"vinp .* sin\(0\.9 (\S+) (\S+)\)", text).groups())
        t = start + 1.4e-9 + step * np.arange(int((stop - start) / step))
        g = h(np.array([f0]))[0]
        x = 2 * ap * abs(g) * np.sin(2 * np.pi * f0 * t + np.angle(g))
        y = x + self.a3 * x ** 3
        gref = float(re.search(r"^eref ro 0 ry 0 (\S+)$", text, re.M).group(1))
        values = np.column_stack((t, 0.6 + y / 2, 0.6 - y / 2,
                                  x / abs(make_cases.GAIN) * gref))
        make_cases.write_raw(raw, [("Transient Analysis",
                                    [("time", "time"), ("v(outp)", "voltage"),
                                     ("v(outn)", "voltage"), ("v(ro)", "voltage")], values)])
        return raw


    def blocks(self, raw):
        # each cell G (v + r v^3) into its outputs, the buffer 0.99 v + a3 v^3
        v = np.round(np.arange(-0.3, 0.3 + 1e-9, 2e-3), 12)
        i = 12.6e-6 * (v + self.cell_r * v ** 3)
        vod = 0.99 * v + self.buf_a3 * v ** 3
        names = [("v-sweep", "voltage"), ("v(sw)", "voltage")]
        columns = [v, v]
        for cell in ("g1", "g2", "g3", "g4"):
            names += [(f"i(v{cell}op)", "current"), (f"i(v{cell}on)", "current")]
            columns += [i, -i]
        names += [("v(bufop)", "voltage"), ("v(bufon)", "voltage")]
        columns += [0.45 + vod / 2, 0.45 - vod / 2]
        make_cases.write_raw(raw, [("DC transfer characteristic", names, np.column_stack(columns))])
        return raw


@pytest.fixture
def env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss\n"
                      ".temp -40\n.param vdd=1.62\n.option seed=7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* leaf cells\n")
    macro = tmp_path / "semlina.spice"
    macro.write_text("* macro\n")
    return {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62",
            "SIGNOFF_TEMP": "-40", "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_SEED": "7",
            "_macro": str(macro)}


def run_bench(name, env, sim, capsys):
    e = {k: v for k, v in env.items() if not k.startswith("_")}
    code = load(name).main(e, sim, env["_macro"])
    out, err = capsys.readouterr()
    figures = dict((ln.split(" = ")[0], float(ln.split(" = ")[1]))
                   for ln in out.splitlines() if " = " in ln and not ln.startswith("#"))
    return code, out, err, figures


def test_trim_header_replaces_supply_and_temperature():
    text = (".lib /pdk/sky130.lib.spice ss\n.temp -40\n.param vdd=1.62 vddio = 3.3\n"
            ".param corner_r=1\n+ vdd = {1.62}\n.option seed=7 temp=-40\n")
    out = trim_header(text)
    assert ".lib /pdk/sky130.lib.spice ss" in out
    assert ".temp 27" in out and "-40" not in out
    assert ".param vdd=1.8 vddio = 3.3" in out
    assert ".param corner_r=1 vdd=1.8" in out
    assert "seed=7 temp=27" in out
    bare = trim_header(".lib x tt\n")
    assert ".temp 27" in bare and ".param vdd=1.8" in bare


def test_fixture_holds_the_bench_conditions():
    lines = fixture(19)
    text = "\n".join(lines)
    assert "ibias vdd ibias 10u" in lines
    assert "rinp inp_s inp 1k" in lines and "rinn inn_s inn 1k" in lines
    assert "cloadp outp 0 1p" in lines and "cloadn outn 0 1p" in lines
    assert "vinp inp_s 0 dc 0.9 ac 0.5" in lines and "vinn inn_s 0 dc 0.9 ac 0.5 180" in lines
    levels = [re.search(rf"vtrim{b} trim{b} 0 (\S+)", text).group(1) for b in range(5)]
    assert levels == ["{vdd}", "{vdd}", "0", "0", "{vdd}"]        # 19 = 10011, trim0 the LSB
    assert "xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd vss semlina" in lines
    with pytest.raises(Exception):
        fixture(32)


def test_cutoff_bench(env, capsys):
    sim = FakeSim(fc16=1.07e6)
    code, out, err, fig = run_bench("cutoff", env, sim, capsys)
    assert code == 0, err
    best = min(range(32), key=lambda c: abs(sim.fc(c) - 1e6))
    assert fig["code"] == best
    assert fig["fc_khz"] == pytest.approx(sim.fc(best) / 1e3, rel=1e-3)
    assert fig["fc_err_pct"] == pytest.approx(100 * (sim.fc(best) / 1e6 - 1), abs=0.1)
    # the fake is a Butterworth: Q 0.707, -0.26 dB at fc/2 and -12.30 dB at 2 fc
    assert fig["q_pair"] == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert fig["f0_khz"] == pytest.approx(sim.fc(best) / 1e3, rel=2e-3)
    assert fig["g_half_db"] == pytest.approx(-0.263, abs=0.02)
    assert fig["g_double_db"] == pytest.approx(-12.304, abs=0.05)
    trims = [t for n, t in sim.decks if n.startswith("ac_trim")]
    assert trims and all("header_trim.spice" in t for t in trims)
    last = sim.decks[-1][1]
    assert f".include {env['SIGNOFF_HEADER']}" in last
    run = ROOT / env["SIGNOFF_DIR"]
    head = (run / "header_trim.spice").read_text()
    assert ".temp 27" in head and ".param vdd=1.8" in head and "sky130.lib.spice ss" in head
    assert "FINAL code" in (run / "trim.log").read_text()


def test_noise_bench(env, capsys):
    sim = FakeSim(noise=40e-9)
    code, out, err, fig = run_bench("noise", env, sim, capsys)
    assert code == 0, err
    assert ".noise v(outp,outn) vinp" in sim.decks[-1][1]
    fc = sim.fc(int(re.search(r"code(\d+)", sim.decks[-1][0]).group(1)))
    ff = np.logspace(3, math.log10(2e6), 100001)
    s = (40e-9) ** 2 * abs(make_cases.butterworth(ff, fc=fc, gain=1.0)) ** 2
    want = math.sqrt(float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(ff)))) * 1e6
    assert fig["vn_uvrms"] == pytest.approx(want, rel=2e-3)
    assert fig["flicker_pct"] == pytest.approx(0.0, abs=0.05)


def test_hd3_bench(env, capsys):
    sim = FakeSim(a3=-0.7)
    code, out, err, fig = run_bench("hd3", env, sim, capsys)
    assert code == 0, err
    assert fig["vout_mvpp"] == pytest.approx(200, rel=0.01)
    amp = fig["vout_mvpp"] / 2e3 / (1 + 3 * -0.7 * (fig["vout_mvpp"] / 2e3) ** 2 / 4)
    want = 20 * math.log10(0.7 * amp ** 2 / 4 / (1 - 3 * 0.7 * amp ** 2 / 4))
    assert fig["hd3_dbc"] == pytest.approx(want, abs=0.1)
    assert fig["floor_dbc"] < -150 and fig["hd2_dbc"] < -150
    trans = [n for n, _ in sim.decks if n.startswith("tran")]
    assert len(trans) == 1          # within 1 % of 200 mVpp at once: no correction run


def test_hd3_bench_shares(env, capsys):
    figs = {}
    for r, a3 in ((0.8, -0.01), (1.6, -0.02)):
        sim = FakeSim(cell_r=r, buf_a3=a3)
        code, out, err, fig = run_bench("hd3", env, sim, capsys)
        assert code == 0, err
        name, text = [d for d in sim.decks if d[0].startswith("tran")][-1]
        ap = float(re.search(r"sin\(0\.9 (\S+) ", text).group(1))
        fc = sim.fc(int(name.split("code")[1]))
        want = biquad_hd3(100e3, fc, 2 * ap, dict.fromkeys(("g1", "g2", "g3", "g4"), r),
                          0.99, a3)
        assert fig["hd3_cells_dbc"] == pytest.approx(want[0], abs=0.3)
        assert fig["hd3_buffer_dbc"] == pytest.approx(want[1], abs=0.3)
        figs[r] = fig
    # twice the cubic is 6 dB more, in the cells' share and in the buffer's
    assert figs[1.6]["hd3_cells_dbc"] - figs[0.8]["hd3_cells_dbc"] == pytest.approx(6.02, abs=0.2)
    assert figs[1.6]["hd3_buffer_dbc"] - figs[0.8]["hd3_buffer_dbc"] == pytest.approx(6.02, abs=0.2)


def test_hd3_bench_corrects_the_amplitude_once(env, capsys):
    sim = FakeSim(a3=-6.0)          # strong compression: the first run is 4 % short
    code, out, err, fig = run_bench("hd3", env, sim, capsys)
    assert code == 0, err
    assert [n[:5] for n, _ in sim.decks if n.startswith("tran")] == ["tran1", "tran2"]
    assert fig["vout_mvpp"] == pytest.approx(200, rel=0.005)


@pytest.mark.parametrize("bench", ["cutoff", "noise", "hd3"])
@pytest.mark.parametrize("how", ["missing", "garbled", "truncated", "ngspice"])
@pytest.mark.parametrize("at", [0, "last"])
def test_a_bad_run_writes_no_result(env, capsys, bench, how, at):
    probe = FakeSim()
    assert run_bench(bench, env, probe, capsys)[0] == 0
    fail_at = 0 if at == 0 else len(probe.decks) - 1
    sim = FakeSim(fail_at=fail_at, how=how)
    code, out, err, fig = run_bench(bench, env, sim, capsys)
    assert code == 1
    assert out == "" and fig == {}
    assert len(sim.decks) == fail_at + 1
    kind = {"missing": "MissingRawFile", "garbled": "GarbledRawFile",
            "truncated": "TruncatedRawFile", "ngspice": "NgspiceError"}[how]
    if at == 0:
        assert "TrimStepFailed" in err and kind in err
    else:
        assert kind in err


@pytest.mark.parametrize("bench", ["hd3", "noise"])
def test_benches_refuse_swapped_sign_and_far_cutoff(env, capsys, bench):
    for sim in (FakeSim(sign=-1.0), FakeSim(fc16=2.0e6), FakeSim(fc16=0.5e6),
                FakeSim(fc16=0.76e6)):
        code, out, err, fig = run_bench(bench, env, sim, capsys)
        assert code == 1 and out == ""
        assert ("TrimRefused" in err) or ("TrimOutOfRange" in err)


def test_cutoff_bench_fails_a_rejected_die_on_its_figure(env, capsys):
    # a die the trim rejects has no trimmed cutoff: the row must fail on its figure
    for sim, why in ((FakeSim(sign=-1.0), "TrimRefused"), (FakeSim(fc16=2.0e6), "TrimRefused"),
                     (FakeSim(fc16=0.5e6), "TrimRefused"), (FakeSim(fc16=0.76e6), "TrimOutOfRange")):
        code, out, err, fig = run_bench("cutoff", env, sim, capsys)
        assert code == 0, err
        assert fig["trim_ok"] == 0 and fig["code"] == -1 and fig["fc_err_pct"] == -100
        assert why in out


def test_missing_environment(capsys):
    assert load("cutoff").main({}, FakeSim()) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err
