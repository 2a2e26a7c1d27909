# =============================================================================
# constraint.sdc -- clock, ports and derates of pleolum_ctrl
# =============================================================================

current_design pleolum_ctrl

# ----------------------------------------------------------------- clock
# The conversion clock runs at 1 MHz. It is timed at 10 MHz, so the figures
# hold for any clock up to ten times the nominal one.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# ----------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------- drivers and loads
# TRIP comes from the kit's buf_1 at the analog boundary. rst and pd_a drive
# the buf_1 cells in front of the analog, done and code the user's logic.
set inputs    [get_ports {pd trip}]
set outputs   [all_outputs]
set io_budget [expr {0.2 * $clk_period}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [get_ports trip]
set_load 0.010 $outputs

# ----------------------------------------------------------------- port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_output_delay {*}$outside -max $io_budget $outputs
set_output_delay {*}$outside -min 0.0        $outputs

# ----------------------------------------------------------------- asynchronous inputs
# PD and TRIP change at any time in the clock period. PD sets both stages of
# its synchroniser and TRIP feeds the first stage of its own, so these ports
# get a zero input delay and a 10 ns bound up to the registers instead of a
# clock check, and no hold check. The second TRIP stage and every path from
# pd_sync stay clock checked.
set registers [concat [all_registers -data_pins] [all_registers -async_pins]]

set_input_delay {*}$outside 0.0 $inputs
set_max_delay 10.0 -ignore_clock_latency -from $inputs -to $registers
set_false_path -hold -from $inputs -to $registers
