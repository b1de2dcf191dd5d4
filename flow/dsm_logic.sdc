# Loop logic timing, one period of the 5.12 MHz sampling clock

current_design dsm_logic

set period 195.3125
set half [expr {$period / 2}]

# phases
# PH1 is high from 1 ns to T/2 - 2 ns, PH1B is its complement, and PH2 fills the rest of the
# period less a non-overlap gap at each end. The flow itself works at the 3 ns minimum gap. The
# corner slack report (slack.tcl) sets each Liberty corner's own gap before it reads this file.
if {![info exists gap]} { set gap 3.0 }
create_clock -name CLK -period $period -waveform [list 0 $half] [get_ports CLK]
create_clock -name PH1 -period $period -waveform [list 1 [expr {$half - 2}]] [get_ports PH1]
create_clock -name PH1B -period $period -waveform [list [expr {$half - 2}] [expr {$period + 1}]] [get_ports PH1B]
create_clock -name PH2 -period $period -waveform [list [expr {$half - 2 + $gap}] [expr {$period + 1 - $gap}]] [get_ports PH2]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
# RSTI drives the eight reset switches of both integrators and the route to them, well inside
# 0.34 pF, and RSTC the comparator's reset gates.
set_load 0.34 [get_ports RSTI]
set_load 0.02 [get_ports {RSTC DAC1PB DAC1NB DAC2PB DAC2NB BIT}]

# decision
# D moves 1 ns after PH1 falls at the earliest, while L2 is closing, and has settled 7 ns
# after it (strobe 3 ns, decision 4 ns).
set_input_delay -clock PH1 -clock_fall -min 1.0 [get_ports D]
set_input_delay -clock PH1 -clock_fall -max 7.0 [get_ports D]

# reset
# RST_N comes from the chip, asynchronous to the phases, and run1 takes up its release.
# It keeps a bound for its assertion and no hold check.
set_input_delay -clock CLK 0 [get_ports RST_N]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# outputs
# Each DAC control and RSTC must settle within 10 ns after its phase opens, and RSTI must fall
# before PH2 rises. Only the fall of RSTI is timed against PH2, because run1's D is tied high
# and RSTI rises only through RST_N, which has its own bound above.
set settle 10.0
set_output_delay -clock PH2 -clock_fall -max [expr {$half + 3 - 2*$gap - $settle}] [get_ports {DAC1PB DAC1NB}]
set_output_delay -clock PH1 -clock_fall -max [expr {$half - 3 - $settle}] [get_ports {DAC2PB DAC2NB RSTC}]
set_output_delay -clock PH2 -max -fall 0 [get_ports RSTI]

# The decimation filter takes BIT on the next rise of CLK.
set_output_delay -clock CLK -max $half [get_ports BIT]
set_output_delay -clock CLK -min 0 [get_ports BIT]
