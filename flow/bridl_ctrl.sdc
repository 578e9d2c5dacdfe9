# bridl_ctrl at the top of its clock range (f_ref/4 with f_ref = 320 MHz)

set period 12.5

create_clock -name clk_logic -period $period [get_ports clk_logic]
set_clock_uncertainty -setup 0.10 [get_clocks clk_logic]
set_clock_uncertainty -hold 0.05 [get_clocks clk_logic]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 16 [current_design]

# Port groups
set register_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set register_outputs [get_ports {reg_rdata[*]}]
set analog_outputs   [get_ports {coarse[*] preset[*] pump_en lock cal_fail}]
set async_inputs     [get_ports {rst_n enable snap[*] vc_low vc_high stall}]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_logic]

# Register port
# The chip launches reg_addr, reg_wdata and reg_we on clk_logic and samples reg_rdata on the next edge.
# reg_rdata is decoded from reg_addr without a register, so the two budgets leave 4.5 ns for the read mux.
set register_delay 4.0
set_input_delay  {*}$outside -max $register_delay $register_inputs
set_input_delay  {*}$outside -min 0.0 $register_inputs
set_output_delay {*}$outside -max $register_delay $register_outputs
set_output_delay {*}$outside -min 0.0 $register_outputs

# Outputs to the analog blocks
# coarse and preset are levels that the sequencer lets settle for whole cycles, and pump_en is retimed on
# buffered P0 in the detector, so each only has to cross the macro within half a period.
set analog_delay [expr {$period / 2}]
set_output_delay {*}$outside -max $analog_delay $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# Asynchronous inputs
# The snapshot (P0 domain), vc_low, vc_high, stall and enable reach only the first stage of bridl_sync,
# and rst_n only reset pins. None has a fixed phase to clk_logic, so each gets a 2 ns bound from the port
# instead of a setup check, and no hold check. 2 ns is well inside one reference period at 320 MHz, so the
# bits of one snapshot reach their first stages together. The bound counts from the port itself, so these
# input delays take no reference pin.
set async_bound 2.0
set_input_delay 0.0 -clock clk_logic $async_inputs
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# stall also clears lock without a clock, and with it status bit 0 on reg_rdata[0]. The chip samples both
# on clk_logic, so each bound sits on top of the output's external delay: 2 ns to lock, as for the other
# asynchronous inputs, and to reg_rdata[0] the 4.5 ns of the read mux, as for a register input.
set_max_delay [expr {$async_bound + $analog_delay}] -ignore_clock_latency \
  -from [get_ports stall] -to [get_ports lock]
set_max_delay [expr {$period - $register_delay}] -ignore_clock_latency \
  -from [get_ports stall] -to [get_ports {reg_rdata[0]}]
