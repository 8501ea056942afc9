# titlo_ctrl: constraints (ports as in rtl/titlo_ctrl.sv), read by the stock flow and by
# benches/logic_flow.sh.
#
# sclk: 20 MHz, 50 ns. The production trim writes one frame (eight bits, 0.4 us at this rate)
# before each tester reading, and a counter reading to 1 MHz (architecture, section 5) counts for
# at least 1 us: the frame stays the smaller part of each step, so a faster clock would not
# shorten the trim much, and 20 MHz is well within what a tester's serial port drives.
set period 50.0
create_clock -name sclk -period $period [get_ports sclk]

# sle clocks the output register. The frame rule (docs/design_review.rst, case 4) has sle rise
# after the last rising sclk edge of a frame; the tester keeps at least half a period between
# the two, and between sle rising and the next frame's first rising sclk edge. A clock of the
# same period, rising half a period after sclk, times exactly that crossing: setup from the
# shift register to the output register gets half a period, hold the other half.
create_clock -name sle -period $period -waveform [list [expr {$period / 2}] $period] [get_ports sle]

# Setup: the tester's jitter and skew between its pins. Hold compares one edge with itself, so
# jitter drops out: a small margin for the difference between the flow's parasitics and the
# extraction timed at the end.
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# sdi is valid from 10 ns before to 10 ns after each rising sclk edge, as the bench drives it
# (tb/titlo_ctrl_tb.sv).
set_input_delay -clock sclk -max [expr {$period - 10.0}] [get_ports sdi]
set_input_delay -clock sclk -min 10.0 [get_ports sdi]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {sclk sle sdi rst_n}]

# rst_n is asynchronous: the tester releases it with sclk and sle idle and waits at least half a
# period before the next edge of either. What must hold is that the release reaches every flop's
# reset pin, recovery time included, within that wait: a bound of 10 ns from the pin, and no
# removal (hold) check, since no clock edge comes near the release. Its input delay only names
# a clock for the check that every input has one; the bound replaces the clocked checks.
set_input_delay -clock sclk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# en, band and bias drive the macro's kit inverters (about 5 fF with their wires, taken as
# 20 fF); they are levels that the analog blocks read long after sle, and a 10 ns budget after
# the sle edge leaves the rest of the period to the next edge.
set outputs [get_ports {en band[*] bias[*]}]
set_load 0.02 $outputs
set_output_delay -clock sle -max [expr {$period - 10.0}] $outputs
set_output_delay -clock sle -min 0.0 $outputs

# 5% derate, early and late, on cells and nets (the specification's timing rule), so that the
# flow repairs against what the bench judges.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
