# trim_reg on the tester's serial clock
current_design trim_reg

# 20 MHz: the tester's serial port rate. The register loads once per AC measurement, so the
# clock is chosen for the tester, not for speed.
create_clock -name tester_clk -period 50 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks tester_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Tester pins: 10 ns budgets and 1 ns edges. rst_n is timed like the data, so that the
# recovery and removal of its deassertion are checked.
set_input_delay 10 -clock tester_clk [get_ports {data[*] trim_we rst_n}]
set_input_transition 1 [get_ports {data[*] trim_we rst_n clk}]

# Trim lines to the DAC: its gates and about 350 um of wire
set_output_delay 10 -clock tester_clk [get_ports {trim[*]}]
set_load 0.05 [get_ports {trim[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
