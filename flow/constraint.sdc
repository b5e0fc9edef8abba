# ============================================================================
# constraint.sdc    padtrim_logic at 4 MHz, both clock edges
# ============================================================================

source /opt/signoff/sdc.tcl

current_design padtrim_logic

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 250.0
set half   [expr {$period / 2}]

create_clock -name clk -period $period -waveform [list 0 $half] [get_ports clk]

# The plates move and the comparator strobes on the falling edge. A duty
# cycle of 45% to 55% is allowed, so every half-cycle path loses 12.5 ns.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_uncertainty -setup 12.5 -rise_from [get_clocks clk] -fall_to [get_clocks clk]
set_clock_uncertainty -setup 12.5 -fall_from [get_clocks clk] -rise_to [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set outside [at_mean_arrival clk]
set sampled [get_ports {code[*] addr[*] we refresh test test_cmp trim_force[*]}]

# Bus inputs are sampled at the rising edge
set_input_delay {*}$outside -max [expr {0.4 * $period}] $sampled
set_input_delay {*}$outside -min 0.0 $sampled

# The comparator is strobed at the falling edge and read at the next rising
# edge. Its arrival, 99.3 ns rounded up, is the decision time at 10 uV of
# overdrive at ss (76.8 ns on the schematic, decision bench), the strobe
# output's 12.5 ns bound from the output delays below, and a 10 ns margin for
# the drawn comparator's wiring and mismatch, which that nominal schematic run
# leaves out.
set_input_delay {*}$outside -clock_fall -max 100.0 [get_ports comp]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports comp]

# Switch and strobe outputs change at both edges. Each must settle within
# 25 ns of the edge that launches it, or 12.5 ns after a short half-cycle.
set_output_delay {*}$outside -max [expr {$half - 25.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -clock_fall -max [expr {$half - 25.0}] -add_delay [all_outputs]
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay [all_outputs]

# RST_N is asynchronous and clears only the synchroniser, whose second stage
# times the release; its wire is bounded and it has no hold check
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
