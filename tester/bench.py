"""Shared code of the command benches (benches/cutoff.py, hd3.py, noise.py).

signoff runs each bench from the project root with SIGNOFF_DIR (the run folder),
SIGNOFF_HEADER (models of the corner, .temp, .param vdd, seed option),
SIGNOFF_NETLIST (the leaf cells), SIGNOFF_PROCESS, _VDD, _TEMP, _CORNER and _SEED.
A bench first trims at the corner's process, 1.8 V and 27 C (a second header
made from SIGNOFF_HEADER with those two lines replaced), then measures with the
original header.  Figures go to stdout as "name = number" lines, all at the end,
and only when every simulation and measurement worked; any failure exits 1 with
the reason on stderr and no figure.

Bench conditions (specification, part 2): input common mode 0.9 V, driven
differentially through 1 kOhm per side; 10 uA from vdd into ibias; 1 pF from
each output to ground; trim pins at 0 V or vdd (trim0 the LSB); vss at 0.
"""

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .measure import F_REF, F_TEST, MeasureError, diff_gain, gain_at
from .raw import RawFileError, find_plot, read_raw
from .trim import BITS, TrimError, trim

__all__ = ["ROOT", "MACRO", "BenchError", "Bench", "trim_header", "fixture", "deck",
           "trim_code", "ac_response", "emit", "run_main", "TRIM_VDD", "TRIM_TEMP"]

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "spice" / "semlina.spice"
TRIM_VDD = 1.8
TRIM_TEMP = 27
SAVE_AC = ".save v(outp) v(outn) v(inp_s) v(inn_s)"


class BenchError(Exception):
    """The bench's inputs are missing or wrong."""


@dataclass
class Bench:
    name: str
    dir: Path
    header: Path
    netlist: Path
    process: str
    vdd: float
    temp: float
    corner: str
    seed: str
    macro: Path = MACRO

    @classmethod
    def from_env(cls, name, env=None, macro=None):
        env = os.environ if env is None else env
        macro = Path(MACRO if macro is None else macro).resolve()

        def need(key):
            value = env.get(key)
            if not value:
                raise BenchError(f"{key} is not set (the bench runs under signoff)")
            return value

        run_dir = Path(need("SIGNOFF_DIR")).resolve()
        header = Path(need("SIGNOFF_HEADER")).resolve()
        netlist = Path(need("SIGNOFF_NETLIST")).resolve()
        for p in (header, netlist):
            if not p.is_file():
                raise BenchError(f"{p}: no such file")
        if not macro.is_file():
            raise BenchError(f"{macro}: the macro is missing")
        try:
            vdd = float(need("SIGNOFF_VDD"))
            temp = float(need("SIGNOFF_TEMP"))
        except ValueError:
            raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
        run_dir.mkdir(parents=True, exist_ok=True)
        return cls(name=name, dir=run_dir, header=header, netlist=netlist,
                   process=env.get("SIGNOFF_PROCESS", ""), vdd=vdd, temp=temp,
                   corner=env.get("SIGNOFF_CORNER", ""), seed=env.get("SIGNOFF_SEED", ""),
                   macro=macro)


def logical_lines(text):
    """SPICE lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw)
    return lines


_VDD_RE = re.compile(r"(?i)\bvdd\s*=\s*(\{[^}]*\}|'[^']*'|[^\s,]+)")
_TEMP_OPT_RE = re.compile(r"(?i)\btemp\s*=\s*(\{[^}]*\}|'[^']*'|[^\s,]+)")


def trim_header(text, vdd=TRIM_VDD, temp=TRIM_TEMP):
    """The corner's header at the trim's supply and temperature.

    Replaces every .temp line, vdd= in .param lines and temp= in .option lines;
    keeps every other line (models of the process, res/cap corners, seed).  Adds
    .temp and .param vdd when the header has none.
    """
    out = ["* trim header: the corner's header with .temp and .param vdd replaced"]
    saw_temp = saw_vdd = False
    for line in logical_lines(text):
        low = line.strip().lower()
        if low.startswith(".temp"):
            out.append(f".temp {temp:g}")
            saw_temp = True
            continue
        if low.startswith(".param") and _VDD_RE.search(line):
            line = _VDD_RE.sub(f"vdd={vdd:g}", line)
            saw_vdd = True
        elif low.startswith(".option") and _TEMP_OPT_RE.search(line):
            line = _TEMP_OPT_RE.sub(f"temp={temp:g}", line)
            saw_temp = True
        out.append(line)
    if not saw_temp:
        out.append(f".temp {temp:g}")
    if not saw_vdd:
        out.append(f".param vdd={vdd:g}")
    return "\n".join(out) + "\n"


def fixture(code, vin=None, top="semlina", ac=True):
    """The bench around the macro (subcircuit top) at a trim code.

    vin: None for AC only (0.5 V on each side, opposite phase, or no AC when ac
    is false), or a dict {"f": Hz, "ap": peak volts per side} for a sine
    (differential peak 2 ap).
    """
    if not 0 <= code < (1 << BITS):
        raise BenchError(f"trim code {code} outside 0..{(1 << BITS) - 1}")
    lines = [
        "* bench conditions (specification, part 2)",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "ibias vdd ibias 10u",
    ]
    if vin is None and not ac:
        lines += ["vinp inp_s 0 dc 0.9", "vinn inn_s 0 dc 0.9"]
    elif vin is None:
        lines += ["vinp inp_s 0 dc 0.9 ac 0.5",
                  "vinn inn_s 0 dc 0.9 ac 0.5 180"]
    else:
        f, ap = vin["f"], vin["ap"]
        lines += [f"vinp inp_s 0 dc 0.9 ac 0.5 sin(0.9 {ap:.9g} {f:.9g})",
                  f"vinn inn_s 0 dc 0.9 ac 0.5 180 sin(0.9 {-ap:.9g} {f:.9g})"]
    lines += ["rinp inp_s inp 1k", "rinn inn_s inn 1k"]
    for bit in range(BITS):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit} 0 {level}")
    lines += ["cloadp outp 0 1p", "cloadn outn 0 1p",
              f"xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd vss {top}"]
    return lines


def deck(title, header, netlist, body, macro=MACRO):
    """A deck: title, corner header, leaf cells, macro, then the body lines."""
    lines = [title, f".include {header}", f".include {netlist}", f".include {macro}"]
    lines += list(body) + [".end"]
    return "\n".join(lines) + "\n"


def ac_response(bench, run, header, code, tag, sweep=".ac dec 50 1k 10meg"):
    """Differential AC response (frequency, H) of the macro at a code."""
    body = fixture(code) + [SAVE_AC, sweep]
    text = deck(f"semlina {bench.name}: AC at code {code} ({tag})", header, bench.netlist, body,
                bench.macro)
    raw = run(text, bench.dir, f"ac_{tag}_code{code}")
    return diff_gain(find_plot(read_raw(raw), "AC Analysis"))


def trim_code(bench, run):
    """Run the trim at the corner's process, 1.8 V and 27 C; return the TrimResult."""
    header = bench.dir / "header_trim.spice"
    header.write_text(trim_header(bench.header.read_text(encoding="utf-8")), encoding="utf-8")

    def measure(code):
        freq, h = ac_response(bench, run, header, code, "trim", ".ac dec 1 1k 1meg")
        return gain_at(freq, h, F_REF), gain_at(freq, h, F_TEST)

    return trim(measure, bench.dir / "trim.log")


def emit(figures, notes=()):
    """Print notes (as '# ...' lines) and then the figures as 'name = number'."""
    for n in notes:
        print(f"# {n}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def run_main(name, body, env=None, run=None, macro=None):
    """Run a bench body(bench, run) -> (figures, notes); print; return the exit code.

    run(deck_text, run_dir, name) -> raw path is ngspice.run unless a test gives
    another; macro is spice/semlina.spice unless a test gives another.
    """
    run = ngspice.run if run is None else run
    try:
        bench = Bench.from_env(name, env, macro)
        figures, notes = body(bench, run)
    except (BenchError, TrimError, RawFileError, MeasureError, ngspice.NgspiceError) as exc:
        print(f"{name}: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    emit(figures, notes)
    return 0
