# ------------------------------------------------------------------------------
# constraint.sdc    saplock logic timing, in ps and fF
# ------------------------------------------------------------------------------

current_design saplock_logic

# Reference clock
set period 4000
create_clock -name ref_clock -period $period [get_ports clk]
set_clock_uncertainty 20 [get_clocks ref_clock]

# Derate of 5% at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
# lead, late and outside settle within 150 ps of the pulse that follows the
# reference edge, and standby, ratio and rst_n come from flops on the same
# clock, so each is given a fifth of the period.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr 0.2 * $period] -clock ref_clock $inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs

# Outputs
# Every code and enable line drives one kit inverter at the analog blocks
# through up to 24 fF of wire (the band lines at slow).
set_output_delay [expr 0.2 * $period] -clock ref_clock [all_outputs]
set_load 25 [all_outputs]
