# sequencer timing: 50 MHz on in_i[0], 5 % derate
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports {in_i[0]}]

set inputs [get_ports {in_i[1] in_i[2] in_i[3] in_i[4] in_i[5] in_i[6] in_i[7] in_i[8] in_i[9]
  in_i[10] in_i[11] in_i[12] in_i[13] in_i[14]}]
set outputs [get_ports {out_o[*]}]

# host side
# The d_cosim host changes rst_n, frame, rd and addr on the falling clock edge, within 1 ns.
set_input_delay -clock clk -clock_fall -max 1.0 $inputs
set_input_delay -clock clk -clock_fall -min 0.0 $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# core side
# Every output drives a level shifter (about 10 fF with its wire), which may take up to 10 ns
# of the cycle, and no register on the far side needs a hold time.
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.010 $outputs

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
