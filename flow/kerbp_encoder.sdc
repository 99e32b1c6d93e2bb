# kerbp phase encoder timing
current_design kerbp_encoder

set period 23.364
create_clock -name clk -period $period [get_ports clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Every output must settle within half a period of the edge that launches it,
# before the opposite edge at which the phase generator uses it. run is
# launched on the falling edge.
set mid_slot [get_ports {ga gb x1 ix1 x2 ix2}]
set_output_delay -clock clk -max [expr {$period / 2}] $mid_slot
set_output_delay -clock clk -min 0 $mid_slot
set_output_delay -clock clk -clock_fall -max [expr {$period / 2}] [get_ports run]
set_output_delay -clock clk -clock_fall -min 0 [get_ports run]

# rst_n is asynchronous. At its release every register but the synchroniser's
# first stage has its own reset value at D, so the release needs no recovery
# or removal check.
set_false_path -from [get_ports rst_n]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
