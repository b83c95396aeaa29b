* lavra-scan sequencer: rtl/sequencer.sv run by Icarus inside ngspice (XSPICE d_cosim),
* with its analog bridges. Build the Verilog first: `make rtl` (build/rtl/sequencer.vvp).
*
* Ports, in order:
*   CLK RST_N FRAME RD A0 A1 A2 A3    host inputs, VDDD-level analog nodes (clk 50 MHz)
*   L_DRST L_CRST L_SMP               frame controls, to the channel's L_* inputs
*   L_RSEL0 .. L_RSEL15               row selects, to the channel's L_RSEL*
*   L_CSEL                            column select, to the channel's L_CSEL
*   READY VALID                       handshake back to the host (see sequencer.sv header)
* Outputs swing 0 .. {vddd} with 1 ns edges; an X or Z from the Verilog gives 0 V.
* Inputs switch at {vddd}/2. {vddd} is the logic supply that signoff sets per corner.
* An output crosses {vddd}/2 about 1.75 ns after the clk edge that makes it crosses {vddd}/2
* (input bridge 0.1 ns, d_cosim output delay 1 ns, half of the 1 ns output ramp, clk ramp);
* a host that changes its inputs on the falling clk edge is 10 ns away from every rising one.
*
* d_cosim (Icarus shim) maps each Verilog vector MSB first: the first node of the input
* list is in_i[7], the last in_i[0] (clk); the first output node is out_o[21] (valid), the
* last out_o[0] (drst). The lists below are written in that order, from the bit maps
* in_i = {addr[3:0], rd, frame, rst_n, clk}, out_o = {valid, ready, csel, rsel[15:0], smp,
* crst, drst}.
*
* The .vvp is found through $ROOT, which signoff replaces by the project's root (a run
* folder is not the project's root, so a relative path would not be found).

.subckt sequencer CLK RST_N FRAME RD A0 A1 A2 A3
+ L_DRST L_CRST L_SMP
+ L_RSEL0 L_RSEL1 L_RSEL2 L_RSEL3 L_RSEL4 L_RSEL5 L_RSEL6 L_RSEL7
+ L_RSEL8 L_RSEL9 L_RSEL10 L_RSEL11 L_RSEL12 L_RSEL13 L_RSEL14 L_RSEL15
+ L_CSEL READY VALID

* Host inputs to digital, in_i[0] .. in_i[7].
Ain [CLK RST_N FRAME RD A0 A1 A2 A3] [d_clk d_rst_n d_frame d_rd d_a0 d_a1 d_a2 d_a3] seq_in
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-10 fall_delay=1e-10)

* The Verilog: inputs in_i[7:0], outputs out_o[21:0], each list MSB first.
Aseq [d_a3 d_a2 d_a1 d_a0 d_rd d_frame d_rst_n d_clk]
+ [d_valid d_ready d_csel
+  d_rsel15 d_rsel14 d_rsel13 d_rsel12 d_rsel11 d_rsel10 d_rsel9 d_rsel8
+  d_rsel7 d_rsel6 d_rsel5 d_rsel4 d_rsel3 d_rsel2 d_rsel1 d_rsel0
+  d_smp d_crst d_drst] seq_vlog
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1e-9

* Digital to VDDD-level analog outputs.
Aout [d_drst d_crst d_smp
+     d_rsel0 d_rsel1 d_rsel2 d_rsel3 d_rsel4 d_rsel5 d_rsel6 d_rsel7
+     d_rsel8 d_rsel9 d_rsel10 d_rsel11 d_rsel12 d_rsel13 d_rsel14 d_rsel15
+     d_csel d_ready d_valid]
+    [L_DRST L_CRST L_SMP
+     L_RSEL0 L_RSEL1 L_RSEL2 L_RSEL3 L_RSEL4 L_RSEL5 L_RSEL6 L_RSEL7
+     L_RSEL8 L_RSEL9 L_RSEL10 L_RSEL11 L_RSEL12 L_RSEL13 L_RSEL14 L_RSEL15
+     L_CSEL READY VALID] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 input_load=1e-12
+ t_rise=1e-9 t_fall=1e-9)

.ends sequencer
