#!/usr/bin/env python3
"""Command bench `logic`: trim_reg in Icarus (testbench, reset test) and in d_cosim on the macro.

A missing tool, a crash or a missing line exits 1 with no figure.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester import ngspice  # noqa: E402
from tester.bench import Bench, BenchError, deck, emit, fixture  # noqa: E402
from tester.logic import LogicError, check_dac, load_plan, pwl, read_bench, read_reset  # noqa: E402
from tester.raw import RawFileError, find_plot, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_reg.sv"
TESTBENCH = ROOT / "rtl" / "tb" / "trim_reg_tb.sv"
RESET_TEST = ROOT / "rtl" / "tb" / "trim_reg_reset_tb.sv"
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# vshp carries the gates of every shifter source and copy (W=96 L=15), about 110 pF, and
# settles with a 1.3 us time constant after a code change; 10 us leaves a hundredth of a unit
WINDOW_US = 12.0
SETTLE_US = 10.0


def tool(args, run_dir, log):
    if shutil.which(args[0]) is None:
        raise LogicError(f"{args[0]} is not installed")
    proc = subprocess.run(args, cwd=run_dir, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)
    (run_dir / log).write_text(proc.stdout + proc.stderr, encoding="utf-8")
    if proc.returncode != 0:
        raise LogicError(f"{' '.join(args)} exited with {proc.returncode}; see {run_dir / log}")
    return proc.stdout


def icarus(run_dir, name, sources):
    tool(["iverilog", "-g2012", "-o", f"{name}.vvp", *map(str, sources)], run_dir,
         f"{name}_iverilog.log")
    return tool(["vvp", "-n", f"{name}.vvp"], run_dir, f"{name}.log")


def cosim_body(bench, events):
    """Bench lines: the fixture with the register, in d_cosim, on the trim pins."""
    high = bench.vdd
    lines = [line for line in fixture(16, ac=False) if not line.startswith("vtrim")]
    lines += ["", "* tester pins, 1 ns edges"]
    for pin, changes in events.items():
        lines.append(f"v{pin} {pin} 0 pwl({pwl(changes, high)})")

    # The register in Icarus. d_cosim lists a vector port MSB first.
    lines += [
        "",
        "* trim_reg in Icarus; its outputs drive the trim pins through the kit's buf_2",
        "atester [clk rst_n trim_we data4 data3 data2 data1 data0]"
        " [d_clk d_rst_n d_trim_we d_data4 d_data3 d_data2 d_data1 d_data0] tester_in",
        f".model tester_in adc_bridge in_low={0.3 * high:.4g} in_high={0.7 * high:.4g}",
        "areg [d_clk d_rst_n d_trim_we d_data4 d_data3 d_data2 d_data1 d_data0]"
        " [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] trim_reg",
        '.model trim_reg d_cosim simulation="ivlng" sim_args=["trim_reg.vvp"]',
        "aout [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [q4 q3 q2 q1 q0] reg_out",
        f".model reg_out dac_bridge out_low=0 out_high={high:.4g} out_undef={high / 2:.4g}"
        " t_rise=0.2n t_fall=0.2n",
    ]
    for bit in range(5):
        lines.append(f"xbuf{bit} q{bit} vss vss vdd vdd trim{bit} sky130_fd_sc_hd__buf_2")

    # I_DAC: a copy of the vshp diode with its drain held near the diode's own voltage
    lines += [
        "",
        "* I_DAC copy",
        "xcopy idac xdut.vshp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=15 W=96 nf=1 ad=27.84 as=27.84"
        " pd=192.58 ps=192.58 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1",
        "vidac idac 0 0.9",
        "",
        ".save i(vidac) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.vshp)",
        # the bridges' 0.2 ns edges make the trapezoidal method ring
        ".options method=gear",
        f".tran 10n {events_end(events):.6g}u 0 20n",
    ]
    return lines


def events_end(events):
    last = max(time for changes in events.values() for time, _ in changes)
    return (int(last // WINDOW_US) + 1) * WINDOW_US


def cosim(bench, run):
    events, windows = load_plan(window_us=WINDOW_US, settle_us=SETTLE_US)
    icarus_dir = bench.dir
    tool(["iverilog", "-g2012", "-o", "trim_reg.vvp", str(RTL)], icarus_dir, "cosim_iverilog.log")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = deck("semlina logic: trim_reg in d_cosim driving the trim pins", bench.header,
                bench.netlist, [f".include {Path(pdk) / STD_CELLS}"] + cosim_body(bench, events),
                bench.macro)
    raw = run(text, bench.dir, "cosim")
    plot = find_plot(read_raw(raw), "Transient Analysis")
    return check_dac(windows, plot.scale, plot["i(vidac)"])


def main():
    try:
        bench = Bench.from_env("logic")
        testbench = read_bench(icarus(bench.dir, "trim_reg_tb", [RTL, TESTBENCH]))
        reset = read_reset(icarus(bench.dir, "trim_reg_reset_tb", [RTL, RESET_TEST]))
        dac = cosim(bench, ngspice.run)
    except (BenchError, LogicError, RawFileError, ngspice.NgspiceError, KeyError,
            subprocess.TimeoutExpired) as exc:
        print(f"logic: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1

    notes = [f"testbench: {testbench['checks']} checks over {testbench['dies']} dies, "
             f"log trim_reg_tb.log",
             f"reset test: {reset['samples']} samples, log trim_reg_reset_tb.log",
             f"d_cosim at {bench.corner}: {dac.checks} checks, fitted unit {dac.unit_na:.2f} nA"]
    notes += [f"d_cosim {line}" for line in dac.lines]
    figures = [
        ("failures", testbench["failures"] + reset["wrong_codes"] + dac.failures),
        ("unknown_outputs", reset["unknown_outputs"]),
        ("testbench_failures", testbench["failures"]),
        ("reset_wrong_codes", reset["wrong_codes"]),
        ("cosim_failures", dac.failures),
        ("cosim_unit_na", dac.unit_na),
    ]
    emit(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
