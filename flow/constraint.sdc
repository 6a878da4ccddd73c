# gastrel control logic constraints (ps, fF)

# Clocks
# lclk is the host clock's top of 3.2 GHz divided by 8
create_clock -name lclk -period 2500 [get_ports lclk]
# pclk at 100 MHz, the register bus rate that the logic bench drives
create_clock -name pclk -period 10000 [get_ports pclk]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set analog_in [get_ports {stby win_early win_late h1 h3 vc_lo vc_hi vs_lo vs_hi dd_out rst_n}]
set analog_out [get_ports {arm rx_on vc_preset cg chop band* trim_up* trim_dn* \
  locked cal_done cal_fail dcc_sat low_margin loss}]
set bus_in [get_ports {psel penable pwrite paddr* pwdata*}]
set bus_out [get_ports {prdata* pready pslverr}]
set at_lclk [at_mean_arrival lclk]
set at_pclk [at_mean_arrival pclk]

set_input_delay {*}$at_pclk -max 3000 $bus_in
set_input_delay {*}$at_pclk -min 0 $bus_in
set_output_delay {*}$at_pclk -max 3000 $bus_out
set_output_delay {*}$at_pclk -min 0 $bus_out
set_output_delay {*}$at_lclk -max 750 $analog_out
set_output_delay {*}$at_lclk -min 0 $analog_out
set_input_delay {*}$at_lclk 0 $analog_in

# The analog flags, stby and rst_n are asynchronous to lclk and land on two-flop synchronisers.
# Their wires are bounded at a fifth of lclk and carry no hold check.
set_max_delay 500 -ignore_clock_latency -from $analog_in
set_false_path -hold -from $analog_in

# lclk and pclk are asynchronous. Every crossing lands on a two-flop synchroniser, bounded the same way.
set_max_delay 500 -ignore_clock_latency -from [get_clocks lclk] -to [get_clocks pclk]
set_max_delay 500 -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks lclk]
set_false_path -hold -from [get_clocks lclk] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks lclk]
