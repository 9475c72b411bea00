# ----------------------------------------------------------------------------
# constraint.sdc : timing constraints of ts_phase
# ----------------------------------------------------------------------------

set period 62.5

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold  0.10 [get_clocks CLK]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set controls [get_ports {RST_N TEST}]
set phases   [get_ports {PH1E PH1 PH2 HOLD PHR}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.1 $phases

# RST_N and TEST are asynchronous and seldom change, and their release
# reaches the registers through the two-flop synchroniser. Recovery is timed
# against CLK with a fifth of the period, and removal is cut because the
# synchroniser absorbs a release that comes late.
set_input_delay -clock CLK -max [expr {0.2 * $period}] $controls
set_input_delay -clock CLK -min 0 $controls
set_false_path -hold -from $controls

# The phases drive switch gates, not registers. A fifth of the period is
# kept outside, which still leaves the slot-middle registers most of a
# half period.
set_output_delay -clock CLK -max [expr {0.2 * $period}] $phases
set_output_delay -clock CLK -min 0 $phases

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
