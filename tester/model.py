"""The behavioural model's parameters from block sweeps at the macro's own operating point.

The macro's .op at the trimmed code gives every bias pin of the cells and the
common modes of the input, X and Y.  One characterisation deck then holds each
transconductor instance of the biquad twice, at its own input and output common
modes and its own vcmc (G1's input at the pins, G2 and the dual cell at the
core): once driven at the input (DC sweep and AC) and once at the outputs (AC,
for the output admittance).  G3 and G4 are the dual cell's two pairs: each is
read from its own outputs, and the shared front end's input capacitance goes to
G3's card alone.  out_buf and both cmfb_amp sit in the same deck at their nodes'
common modes.  The fits turn the sweeps into the .model cards of
model/semlina_model.spice.
"""

from __future__ import annotations

import importlib.util
import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .bench import MACRO, ROOT, SAVE_AC, deck, fixture
from .fit import admittance, fit_odd, fit_pole
from .measure import MeasureError, diff_gain, harmonics
from .raw import find_plot, read_raw

__all__ = ["MODEL_DIR", "MODEL_NETLIST", "CELLS", "model_netlist", "OP_NODES", "SWEEP_V", "SWEEP_STEP",
           "LOAD_C", "OperatingPoint", "ModelFit", "compile_models", "operating_point",
           "characterise", "fit_model", "refit", "model_cards", "model_deck", "model_ac",
           "model_tran", "TranSettings", "reference", "tran_lines", "tran_harmonics", "at_output",
           "hd3_bench"]

MODEL_DIR = ROOT / "model"
MODEL_NETLIST = MODEL_DIR / "semlina_model.spice"
VA_FILES = {"obccp": MODEL_DIR / "obccp.va", "outbuf": MODEL_DIR / "out_buf.va"}

# the four transconductors: (name, input pair, output pair) as wired in spice/semlina.spice;
# g3 and g4 are the two pairs of the one gm_dual
CELLS = (("g1", "in", "x"), ("g2", "y", "x"), ("g3", "x", "y"), ("g4", "x", "x"))
# the source whose current gives each cell's input capacitance
INPUT_SOURCE = {"g1": "eg1ip", "g2": "eg2ip", "g3": "eg34ip", "g4": None}
# nets of the model macro that the macro's wire loads may sit on
MODEL_NETS = {"xp", "xn", "yp", "yn", "inp", "inn", "outp", "outn", "vdd", "vss"}
SWEEP_V = 0.3          # DC sweep of the differential input, +-V
SWEEP_STEP = 2e-3
LOAD_C = 1.158e-12     # each output: 1 pF sampler, 8 fF wire, 150 fF well junction
F_CAP = 1e6            # capacitances read at 1 MHz
F_GO = 1e3             # output conductance read at 1 kHz
C1, C2 = 1.414e-12, 2.828e-12   # the linear reference's capacitors
OP_NODES = ("xdut.vshp", "xdut.vshn", "xdut.vbp", "ibias", "xdut.vcmx", "xdut.vcmy",
            "xdut.vcm", "xdut.vtrk", "xdut.xp", "xdut.xn", "xdut.yp", "xdut.yn",
            "inp", "inn", "outp", "outn")


@dataclass
class OperatingPoint:
    """Bias voltages and common modes of the macro at one code."""
    volts: dict

    def __getitem__(self, key):
        return self.volts[key]

    def cm(self, pair):
        if pair == "in":
            return 0.5 * (self.volts["inp"] + self.volts["inn"])
        return 0.5 * (self.volts[f"xdut.{pair}p"] + self.volts[f"xdut.{pair}n"])

    def vcmc(self, pair):
        return self.volts[f"xdut.vcm{pair}"]


def compile_models(run_dir):
    """OpenVAF on each model/*.va into run_dir; returns {module: .osdi path}."""
    out = {}
    for module, va in VA_FILES.items():
        osdi = Path(run_dir) / f"{va.stem}.osdi"
        try:
            proc = subprocess.run(["openvaf", str(va), "-o", str(osdi)], capture_output=True,
                                  text=True, errors="replace", stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise MeasureError("openvaf: not found on PATH") from None
        if proc.returncode != 0 or not osdi.is_file():
            raise MeasureError(f"openvaf failed on {va}: {proc.stderr.strip()[-400:]}")
        out[module] = osdi
    return out


def operating_point(bench, run, header, code, sweep=".ac dec 200 1k 10meg"):
    """The macro's .op at a code and, unless sweep is None, its AC response:
    (OperatingPoint, freq, H), freq and H None without the sweep."""
    saves = " ".join(f"v({n})" for n in OP_NODES + ("inp_s", "inn_s"))
    body = fixture(code) + [f".save {saves}", ".op"] + ([sweep] if sweep else [])
    text = deck(f"semlina {bench.name}: operating point at code {code}", header,
                bench.netlist, body, bench.macro)
    plots = read_raw(run(text, bench.dir, f"op_code{code}"))
    op = find_plot(plots, "Operating Point")
    volts = {n: float(np.real(op[f"v({n})"][0])) for n in OP_NODES}
    if not sweep:
        return OperatingPoint(volts), None, None
    freq, h = diff_gain(find_plot(plots, "AC Analysis"))
    return OperatingPoint(volts), freq, h


def _cell_lines(name, cm_in, cm_out, vcmc):
    """Two copies of one gm_obccp: `a` driven at the input by sw, `b` at the outputs by so."""
    return [
        f"* {name}: input at {cm_in:.4f} V, outputs at {cm_out:.4f} V",
        *_drive(name, cm_in),
        *_held(name, cm_out),
        f"x{name}a {name}ip {name}in {name}op {name}on vshp vshn {name}cc vbn vbp vdd 0 gm_obccp",
        f"v{name}cc {name}cc 0 dc {vcmc:.6f}",
        *_quiet(name, cm_in),
        *_driven(name, cm_out),
        f"x{name}b {name}jp {name}jn {name}qp {name}qn vshp vshn {name}cc vbn vbp vdd 0 gm_obccp",
    ]


def _dual_lines(op):
    """Two copies of the gm_dual: G3's pair onto Y's common mode and vcmy, G4's onto X's and
    vcmx. G4 drives dmp from g1 and dmn from g2, so dmn is its outp in gm_obccp's sense."""
    cx, cy = op.cm("x"), op.cm("y")
    return [
        f"* g3, g4: input at {cx:.4f} V, G3 outputs at {cy:.4f} V, G4 outputs at {cx:.4f} V",
        *_drive("g34", cx), *_held("g3", cy), *_held("g4", cx),
        "xg34a g34ip g34in g3op g3on g4on g4op vshp vshn g34cy g34cx vbn vbp vdd 0 gm_dual",
        f"vg34cy g34cy 0 dc {op.vcmc('y'):.6f}",
        f"vg34cx g34cx 0 dc {op.vcmc('x'):.6f}",
        *_quiet("g34", cx), *_driven("g3", cy), *_driven("g4", cx),
        "xg34b g34jp g34jn g3qp g3qn g4qn g4qp vshp vshn g34cy g34cx vbn vbp vdd 0 gm_dual",
    ]


def _drive(name, cm):
    return [f"v{name}ic {name}ic 0 dc {cm:.6f}",
            f"e{name}ip {name}ip {name}ic sw 0 0.5",
            f"e{name}in {name}in {name}ic sw 0 -0.5"]


def _held(name, cm):
    return [f"v{name}op {name}op 0 dc {cm:.6f}", f"v{name}on {name}on 0 dc {cm:.6f}"]


def _quiet(name, cm):
    return [f"v{name}jp {name}jp 0 dc {cm:.6f}", f"v{name}jn {name}jn 0 dc {cm:.6f}"]


def _driven(name, cm):
    return [f"v{name}oc {name}oc 0 dc {cm:.6f}",
            f"e{name}qp {name}qp {name}oc so 0 0.5",
            f"e{name}qn {name}qn {name}oc so 0 -0.5"]


def characterise(bench, run, header, op, ac=True):
    """Block sweeps at the operating point: returns {"dc": plot, "ac": plot or None}."""
    lines = [
        "* bias from the macro's operating point",
        "vvdd vdd 0 {vdd}",
        f"vbshp vshp 0 dc {op['xdut.vshp']:.6f}",
        f"vbshn vshn 0 dc {op['xdut.vshn']:.6f}",
        f"vbbp vbp 0 dc {op['xdut.vbp']:.6f}",
        f"vbbn vbn 0 dc {op['ibias']:.6f}",
        f"vbcm vcm 0 dc {op['xdut.vcm']:.6f}",
        f"vbtk vtrk 0 dc {op['xdut.vtrk']:.6f}",
        "* differential drives: sw at the inputs, so at the outputs",
        "vsw sw 0 dc 0 ac 1",
        "vso so 0 dc 0 ac 1",
    ]
    saves = ["v(sw)"]
    for name, pin, pout in CELLS:
        if name in ("g1", "g2"):
            lines += _cell_lines(name, op.cm(pin), op.cm(pout), op.vcmc(pout))
        saves += [f"i(v{name}op)", f"i(v{name}on)", f"i(e{name}qp)"]
        saves += [f"i({INPUT_SOURCE[name]})"] if INPUT_SOURCE[name] else []
    lines += _dual_lines(op)
    ycm = op.cm("y")
    lines += [
        f"* out_buf on Y's common mode {ycm:.4f} V, loaded as at the pins",
        f"vbufc bufc 0 dc {ycm:.6f}",
        "ebufp bufp bufc sw 0 0.5",
        "ebufn bufn bufc sw 0 -0.5",
        "xbuf bufp bufn bufop bufon vbn vdd 0 out_buf",
        "cbuflp bufop 0 1.008p", "cbufln bufon 0 1.008p",
        "cbufjp bufop vdd 150f", "cbufjn bufon vdd 150f",
    ]
    saves += ["v(bufop)", "v(bufon)", "i(ebufp)"]
    for pair in ("x", "y"):
        lines += [
            f"* cmfb_amp on {pair.upper()}",
            f"vcm{pair}c cm{pair}c 0 dc {op.cm(pair):.6f}",
            f"ecm{pair}p cm{pair}p cm{pair}c sw 0 0.5",
            f"ecm{pair}n cm{pair}n cm{pair}c sw 0 -0.5",
            f"vcm{pair}o cm{pair}o 0 dc {op.vcmc(pair):.6f}",
            f"xcm{pair} cm{pair}p cm{pair}n vcm cm{pair}o vbn vtrk vdd 0 cmfb_amp",
        ]
        saves.append(f"i(ecm{pair}p)")
    lines.append(".save " + " ".join(saves))
    lines.append(f".dc vsw {-SWEEP_V:g} {SWEEP_V:g} {SWEEP_STEP:g}")
    if ac:
        lines.append(".ac dec 20 1k 100meg")
    text = "\n".join([f"semlina {bench.name}: block sweeps at the operating point",
                      f".include {header}", f".include {bench.netlist}"] + lines + [".end"]) + "\n"
    plots = read_raw(run(text, bench.dir, "blocks"))
    return {"dc": find_plot(plots, "DC transfer"),
            "ac": find_plot(plots, "AC Analysis") if ac else None}


@dataclass
class ModelFit:
    """Fitted parameters: cells by name (g1..g4), the buffer, the cmfb loads, and the fits."""
    window: float
    order: int = 3
    cells: dict = field(default_factory=dict)
    buffer: dict = field(default_factory=dict)
    ccm: dict = field(default_factory=dict)
    fits: dict = field(default_factory=dict)
    curves: dict = field(default_factory=dict)


def _fit_cell(fit, name, window, order):
    vid, idiff = fit.curves[name]
    poly = fit_odd(vid, idiff, window, order)
    fit.fits[name] = poly
    fit.cells[name].update(g1=poly.coef[1], g3=poly.coef[3], g5=poly.coef.get(5, 0.0))


def refit(fit, window, order):
    """A copy of fit with every cell's odd terms fitted again, up to `order` on +-window."""
    new = ModelFit(window=window, order=order, cells={k: dict(v) for k, v in fit.cells.items()},
                   buffer=dict(fit.buffer), ccm=dict(fit.ccm), fits=dict(fit.fits),
                   curves=fit.curves)
    for name, _, _ in CELLS:
        _fit_cell(new, name, window, order)
    return new


def fit_model(sweeps, op, window, out_peak, order=3):
    """Fit every block: each cell's odd terms up to `order` on +-window (G1's peak input),
    the buffer on its input's peak for out_peak at the pins."""
    dc, ac = sweeps["dc"], sweeps["ac"]
    vid = np.asarray(dc["v(sw)"], dtype=float)
    fit = ModelFit(window=window, order=order)
    for name, pin, pout in CELLS:
        # current the cell drives into outp, against the current into outn
        idiff = 0.5 * (dc[f"i(v{name}op)"] - dc[f"i(v{name}on)"])
        fit.curves[name] = (vid, idiff)
        fit.cells[name] = {"vocm": op.cm(pout)}
        _fit_cell(fit, name, window, order)
        if ac is not None:
            freq = np.asarray(ac.scale, dtype=float)
            ones = np.ones(freq.size)
            y21 = 0.5 * (ac[f"i(v{name}op)"] - ac[f"i(v{name}on)"])
            pole = fit_pole(freq, y21)
            yout = -ac[f"i(e{name}qp)"] / 0.5
            source = INPUT_SOURCE[name]
            cin = admittance(freq, -ac[f"i({source})"] / 0.5, ones, F_CAP)[1] if source else 0.0
            fit.cells[name].update(fp=pole.fp, go=admittance(freq, yout, ones, F_GO)[0],
                                   cout=admittance(freq, yout, ones, F_CAP)[1], cin=cin)
            fit.fits[name + "_pole"] = pole

    vod = dc["v(bufop)"] - dc["v(bufon)"]
    voc = 0.5 * (dc["v(bufop)"] + dc["v(bufon)"])
    gain = fit_odd(vid, vod, out_peak, 3).coef[1]
    buf = fit_odd(vid, vod, out_peak / gain, 3)
    fit.fits["buffer"] = buf
    fit.curves["buffer"] = (vid, vod)
    fit.buffer = {"a1": buf.coef[1], "a3": buf.coef[3], "vicm": op.cm("y"),
                  "vocm": float(np.interp(0.0, vid, voc)), "acm": buf.coef[1]}
    if ac is not None:
        freq = np.asarray(ac.scale, dtype=float)
        hbuf = ac["v(bufop)"] - ac["v(bufon)"]
        pole = fit_pole(freq, hbuf, 1e6, 10e6)
        fit.fits["buffer_pole"] = pole
        fit.buffer["rout"] = 1.0 / (2 * math.pi * pole.fp * LOAD_C)
        fit.buffer["cin"] = admittance(freq, -ac["i(ebufp)"] / 0.5, np.ones(freq.size), F_CAP)[1]
        for pair in ("x", "y"):
            fit.ccm[pair] = admittance(freq, -ac[f"i(ecm{pair}p)"] / 0.5, np.ones(freq.size),
                                       F_CAP)[1]
    return fit


def model_cards(fit, linear=()):
    """The .model cards and .params of model/semlina_model.spice.

    Blocks named in `linear` (g1..g4, buffer) lose their terms above the first.
    """
    lines = [f"* fitted model cards: odd terms to order {fit.order} on +-{fit.window * 1e3:.1f} mV"]
    for name, _, _ in CELLS:
        p = dict(fit.cells[name])
        if name in linear:
            p["g3"] = p["g5"] = 0.0
        keys = ("g1", "g3", "g5", "go", "fp", "cin", "cout", "vocm")
        lines.append(f".model obccp_{name} obccp " + " ".join(f"{k}={p[k]:.9g}" for k in keys))
    b = dict(fit.buffer)
    if "buffer" in linear:
        b["a3"] = 0.0
    keys = ("a1", "a3", "vicm", "vocm", "acm", "rout", "cin")
    lines.append(".model outbuf_fit outbuf " + " ".join(f"{k}={b[k]:.9g}" for k in keys))
    lines.append(f".param ccmx={fit.ccm['x']:.9g} ccmy={fit.ccm['y']:.9g}")
    return lines


def model_netlist(macro=MACRO):
    """model/semlina_model.spice with the macro's wire loads on the model's nets in place of
    its marker line, so that the two never differ; C1 and C2 stay the model's own."""
    loads = []
    for line in Path(macro).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and {words[1], words[2]} <= MODEL_NETS:
            loads.append(line)
    if not loads:
        raise MeasureError(f"model_netlist: no wire loads on the model's nets in {macro}")
    text = MODEL_NETLIST.read_text()
    marker = "* wire loads: the macro's own lines go here"
    if marker not in text:
        raise MeasureError(f"model_netlist: {MODEL_NETLIST} has no line '{marker}'")
    return text.replace(marker, "\n".join(["* wire loads, taken from " + Path(macro).name] + loads))


def model_deck(title, header, osdi, cards, body):
    """A deck of the model macro: corner header (for the kit's MIM), cards, model, body."""
    lines = [title, f".include {header}"] + list(cards) + [model_netlist()]
    lines += list(body)
    lines += [".control"] + [f"pre_osdi {p}" for p in osdi.values()] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_ac(bench, run, header, osdi, cards, code, tag, sweep=".ac dec 200 1k 10meg"):
    """(freq, H) of the model macro."""
    body = fixture(code, top="semlina_model") + [SAVE_AC, sweep]
    text = model_deck(f"semlina {bench.name}: model AC ({tag})", header, osdi, cards, body)
    return diff_gain(find_plot(read_raw(run(text, bench.dir, f"model_ac_{tag}")), "AC Analysis"))


@dataclass
class TranSettings:
    """Fixed-step transient over whole periods after settling (as benches/hd3.py)."""
    f0: float = 100e3
    step: float = 5e-9
    settle: float = 20e-6
    periods: int = 10
    # Gear-2 at a fixed step: the DFT needs a uniform step, and at 5 ns the cells' inner poles
    # are stiff. The linear reference's floor bounds the method's own error; ringing is judged
    # by the follower and cmloop rows and by the trapezoidal supply, offset and power decks.
    options: str = ".options reltol=1e-5 abstol=1e-14 vntol=1e-9 method=gear maxord=2"


def hd3_bench():
    """benches/hd3.py as a module, for its transistor transient."""
    path = ROOT / "benches" / "hd3.py"
    spec = importlib.util.spec_from_file_location("hd3_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reference(fc, gain):
    """Linear gm-C Butterworth of cutoff fc and gain `gain` on the same sources: the floor."""
    g = 2 * math.pi * fc * math.sqrt(C1 * C2)
    return [
        "* linear reference: ideal gm-C Butterworth biquad of the measured cutoff",
        f"gref1 0 rx inp_s inn_s {g:.9g}",
        f"gref2 rx 0 ry 0 {g:.9g}",
        f"gref4 rx 0 rx 0 {g:.9g}",
        f"gref3 0 ry rx 0 {g:.9g}",
        f"cref1 rx 0 {C1:.9g}",
        f"cref2 ry 0 {C2:.9g}",
        f"eref ro 0 ry 0 {gain:.9g}",
    ]


def tran_lines(s):
    """Options, saves and the fixed-step .tran of a harmonic record."""
    tstop = s.settle + s.periods / s.f0 + 10 * s.step
    return [s.options, ".save v(outp) v(outn) v(ro)",
            f".tran {s.step:g} {tstop:.9g} {s.settle:g} {s.step:g}"]


def tran_harmonics(plot, s, orders=(2, 3)):
    """Harmonics of the differential output and of the linear reference in a record."""
    t = plot.scale
    dut = harmonics(t, plot["v(outp)"] - plot["v(outn)"], s.f0, s.settle, s.periods, orders)
    ref = harmonics(t, plot["v(ro)"], s.f0, s.settle, s.periods, orders)
    return dut, ref


def at_output(transient, vpp, g_f0):
    """Run transient(ap, n) -> (dut, ref) at the per-side input peak that gives vpp
    differential at the output, ap = vpp / |H(f0)| / 4, and once more, rescaled, when
    the output is more than 1 % off.  Returns (dut, ref, ap, runs)."""
    ap = vpp / g_f0 / 4.0
    dut, ref = transient(ap, 1)
    if abs(dut["vpp"] / vpp - 1.0) <= 0.01:
        return dut, ref, ap, 1
    ap *= vpp / dut["vpp"]
    dut, ref = transient(ap, 2)
    return dut, ref, ap, 2


def model_tran(bench, run, header, osdi, cards, code, ap, fc, gain, tag, settings=None,
               orders=(2, 3, 5)):
    """Harmonics of the model's differential output and of the linear reference."""
    s = settings or TranSettings()
    body = fixture(code, {"f": s.f0, "ap": ap}, top="semlina_model") + reference(fc, gain)
    text = model_deck(f"semlina {bench.name}: model transient ({tag})", header, osdi, cards,
                      body + tran_lines(s))
    plot = find_plot(read_raw(run(text, bench.dir, f"model_tran_{tag}")), "Transient Analysis")
    return tran_harmonics(plot, s, orders)
