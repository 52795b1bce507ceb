# The d_cosim register drove the trim pins MSB first

**Seen.** The first d_cosim deck (the register alone, its outputs through dac_bridge) listed
the ports in pin order, `[... data0 data1 data2 data3 data4]` and `[trim0 ... trim4]`. Held in
reset, the register put 1.8 V on trim0 and 0 V on trim4, which is code 1 on the pins for the
register's code 16, and a load with only data0 high came out on trim4.

**Cause.** d_cosim maps each Verilog vector port onto its node list MSB first, so `data[4]`
takes the first node. The Icarus testbenches cannot see this, since they never look at the
pins through ngspice.

**Fix.** The deck lists the vectors MSB first (`data4 ... data0`, `trim4 ... trim0`), and the
logic bench checks I_DAC in the macro against (40 + code) units at codes 16 (reset), 1, 2, 4,
8 and 16. Every code then read within 0.02 units at tt. A scratch copy of the register with
its trim word reversed (MSB on trim0) failed six of the seven checks (code 1 read as
60.8 units, code 16 as 44.5), so a reversed word cannot pass.
