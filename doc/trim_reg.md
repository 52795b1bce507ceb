# trim_reg: the cutoff trim register

`rtl/trim_reg.sv` holds the 5-bit trim word that sets Semlina's cutoff. Its five flip-flops
drive the macro's pins trim0 to trim4 directly (trim0 the LSB), so the trim DAC sees a static
code. The tester loads a code by holding `trim_we` high for one rising clock edge, and the
register keeps it while `trim_we` is low.

The reset is asynchronous and active low, to code 16 (mid-range). The trim lines feed the
analog DAC, which must see code 16 from power-up on, before any clock runs. A synchronous
reset would leave the word unknown until the first clock edge.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | in | 1 | tester clock, rising edge active |
| `rst_n` | in | 1 | asynchronous reset to code 16, active low |
| `trim_we` | in | 1 | write enable, sampled on the rising edge |
| `data` | in | 5 | code to load |
| `trim` | out | 5 | trim word to the pins, `trim[0]` on trim0 |

## Loading a code

The tester sets `data` and `trim_we` after a falling edge of `clk`, and the register loads on
the next rising edge. `rst_n` is also released after a falling edge, so its deassertion lies
half a period from the active edge. The flow times that release (recovery and removal) like
any other input.

The trim procedure (`tester/trim.py`) measures through the register, so each AC measurement
of the search leaves its trial code in it. After five decisions the procedure compares the
final code c with c + 1 and keeps the nearer, and that is often not the code tried last.
For example, the typical die of run R5 is measured at codes 16, 8, 12, 10 and 11, and 12 is
chosen while the register still holds 11. The tester therefore writes the chosen code again
after the search and reads it back (`trim(..., load=...)`). A die that is out of range gets
its end code (31 when the cutoff is too low, 0 when it is too high), so the register never
holds a leftover trial. A read-back that differs fails the trim.

## Verification

Bench `logic` (`benches/logic.py`) runs three checks and prints `failures` (their sum) and
`unknown_outputs`:

- `rtl/tb/trim_reg_tb.sv` wraps the register in a behavioural filter, fc(code) = fc16 (40 +
  code) / 56 with a second-order Butterworth magnitude. It runs the trim search through the
  register with the same rules as `tester/trim.py` for seven dies. Every load is checked, as
  are the hold (data changing while `trim_we` is low) and the register after the final write
  and read-back. It also checks reset with the clock stopped and reset asserted between edges
  while a write is pending.
- `rtl/tb/trim_reg_reset_tb.sv` drives `rst_n` from 1 to 0 after time 0 with the clock stopped
  and `data` unknown. It then samples the outputs in reset, after the release and over four
  clock edges with `trim_we` low. Every x or z output bit counts in `unknown_outputs`, and a
  code other than 16 counts as a failure.
- A d_cosim run in ngspice (Icarus, `simulation="ivlng"`) at tt, in which the register drives
  the macro's trim pins through the kit's `sky130_fd_sc_hd__buf_2` cells. It is reset, then
  loaded with codes 1, 2, 4, 8 and 16, 4 us apart. I_DAC is read in the last microsecond of
  each window by a copy of the DAC's vshp diode. Each code must read within half a unit of
  (40 + code) units of a fitted unit current, and the fitted unit must lie within 10 % of
  75 nA. Bit-order faults show up here (`doc/notes/cosim-bit-order.md`).

The dies of the testbench are given below. The last two rows are the cases where the chosen
code is not the last code tried.

| Die | fc16 (MHz) | Outcome | Chosen | Last tried |
|---|---|---|---|---|
| tt | 1.077 | trimmed | 12 | 11 |
| ss | 0.949 | trimmed | 19 | 19 |
| ff | 1.244 | trimmed | 5 | 5 |
| too slow | 0.700 | out of range, top | 31 | 31 |
| too fast | 1.450 | out of range, bottom | 0 | 0 |
| chosen 6 | 1.211 | trimmed | 6 | 7 |
| chosen 8 | 1.173 | trimmed | 8 | 7 |

`tests/test_logic.py` checks that `tester/trim.py` gives the same outcome, code and last trial
for each row of this table.

Run L1 (`signoff sim signoff/semlina.toml logic`, tt, 16 s) gave these results:

| Figure | Value |
|---|---|
| testbench checks, failures | 156, 0 |
| reset test samples, unknown outputs, wrong codes | 7, 0, 0 |
| d_cosim checks, failures | 7, 0 |
| d_cosim I_DAC, codes 16 / 1 / 2 / 4 / 8 / 16 (units read) | 55.98 / 41.02 / 42.01 / 44.01 / 48.00 / 55.98 |
| d_cosim fitted unit | 76.92 nA |
| `failures`, `unknown_outputs` | 0, 0 |

The planted fault `tests/faults/trim_reset_code.patch` writes the reset code as `5'b00001`,
which is 16 read with trim0 as the MSB. On a scratch configuration with the logic row alone
(`signoff run ... --only spec,faults`), it was caught by `spec:logic_failures` with
19 failures: 6 in the testbench, 7 in the reset test and 6 in the d_cosim run.

## Flow

`flow/run.sh` runs the stock ORFS flow (`$FLOW_HOME`, sky130hd) from synthesis to the filled
GDS in a build folder, and runs the kit's KLayout DRC deck on the GDS. `flow/report.tcl` then
times the routed database with its SPEF at each corner alone, and counts the violations.
Bench `flow` calls it in its run folder.

| Setting | Value | Why |
|---|---|---|
| clock | 50 ns (20 MHz) | a tester's serial port rate; the register loads once per AC measurement, so speed does not matter |
| clock uncertainty | 0.25 ns | |
| input delay (`data`, `trim_we`, `rst_n`) | 10 ns, 1 ns transition | tester pins. `rst_n` is timed, so recovery and removal are checked |
| output delay, load (`trim`) | 10 ns, 50 fF | the DAC's gates and about 350 um of wire |
| derate | `set_timing_derate -early 0.95 -late 1.05` | in the SDC, so the flow repairs with it too |
| corners | slow `ss_100C_1v60`, fast `ff_n40C_1v95` | `CORNERS = slow fast` in every repair |
| hold margin | `HOLD_SLACK_MARGIN = 0.2` | 0.1 ns left 0.10 ns of hold slack at the fast corner |
| after CTS | `SKIP_CTS_REPAIR_TIMING = 1`, `POST_CTS_TCL = flow/post_cts.tcl` | constraints read again with the built tree, then repair |
| floorplan | die 70 x 70 um, core 58.9 x 59.2 um | two met4 straps of the stock grid |

Run F1 (`signoff sim signoff/semlina.toml flow`, 63 s, two threads) gave these results:

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack (ns) | 36.92 | 38.84 |
| worst hold slack (ns) | 1.71 | 0.40 |
| `slack_slow_ns`, `slack_fast_ns` | 1.709 | 0.399 |

The worst hold path is the flip-flop's own feedback through the enable mux (Q to D). The
removal of `rst_n` has 9.5 ns of slack at the fast corner. ORFS's own final report gives the
same hold slack (0.399 ns). The routed register has 77 cells, among them 5 flip-flops,
5 muxes, 17 repair buffers and 4 clock buffers, and 455 um2 of cells. `violations` is 0:
router DRC 0, KLayout DRC 0, antennas 0 and unrouted nets 0.
