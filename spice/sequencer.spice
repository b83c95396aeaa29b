* lavra-scan sequencer (rtl/sequencer.sv in Icarus through d_cosim) with its bridges

* | in_i   | port   | signal      | | out_o   | port    |
* |--------|--------|-------------| |---------|---------|
* | 0      | CLK    | clk         | | 0       | L_DRST  |
* | 1      | RST_N  | rst_n       | | 1       | L_CRST  |
* | 2      | FRAME  | frame       | | 2       | L_SMP   |
* | 3      | RD     | rd          | | 3 + k   | L_RSELk |
* | 4..7   | A0..A3 | addr[0..3]  | | 19      | L_CSEL  |
* | 8      | OFFSET | offset      | | 20      | READY   |
* | 9..10  | M0..M1 | mode[0..1]  | | 21      | VALID   |
* | 11..14 | N0..N3 | count[0..3] | | 22      | L_FLUSH |
* mode 0 single, 1 burst of count + 1 samples, 2 window of count + 1 rows from addr, 3 single;
* offset goes with FRAME.

.subckt sequencer CLK RST_N FRAME RD A0 A1 A2 A3 OFFSET M0 M1 N0 N1 N2 N3
+ L_DRST L_CRST L_SMP
+ L_RSEL0 L_RSEL1 L_RSEL2 L_RSEL3 L_RSEL4 L_RSEL5 L_RSEL6 L_RSEL7
+ L_RSEL8 L_RSEL9 L_RSEL10 L_RSEL11 L_RSEL12 L_RSEL13 L_RSEL14 L_RSEL15
+ L_CSEL READY VALID L_FLUSH

* host inputs
Ain [CLK RST_N FRAME RD A0 A1 A2 A3 OFFSET M0 M1 N0 N1 N2 N3]
+ [d_clk d_rst_n d_frame d_rd d_a0 d_a1 d_a2 d_a3 d_offset d_m0 d_m1 d_n0 d_n1 d_n2 d_n3] seq_in
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-10 fall_delay=1e-10)

* d_cosim maps each Verilog vector MSB first, so both lists start at the top bit
* (in_i[14] count[3], out_o[22] flush) and end at bit 0 (clk, drst).
* $ROOT is replaced by the project's root in signoff runs, because a run folder is not the root.
Aseq [d_n3 d_n2 d_n1 d_n0 d_m1 d_m0 d_offset d_a3 d_a2 d_a1 d_a0 d_rd d_frame d_rst_n d_clk]
+ [d_flush d_valid d_ready d_csel
+  d_rsel15 d_rsel14 d_rsel13 d_rsel12 d_rsel11 d_rsel10 d_rsel9 d_rsel8
+  d_rsel7 d_rsel6 d_rsel5 d_rsel4 d_rsel3 d_rsel2 d_rsel1 d_rsel0
+  d_smp d_crst d_drst] seq_vlog
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1e-9

* logic outputs at {vddd}, X and Z to 0 V
Aout [d_drst d_crst d_smp
+     d_rsel0 d_rsel1 d_rsel2 d_rsel3 d_rsel4 d_rsel5 d_rsel6 d_rsel7
+     d_rsel8 d_rsel9 d_rsel10 d_rsel11 d_rsel12 d_rsel13 d_rsel14 d_rsel15
+     d_csel d_ready d_valid d_flush]
+    [L_DRST L_CRST L_SMP
+     L_RSEL0 L_RSEL1 L_RSEL2 L_RSEL3 L_RSEL4 L_RSEL5 L_RSEL6 L_RSEL7
+     L_RSEL8 L_RSEL9 L_RSEL10 L_RSEL11 L_RSEL12 L_RSEL13 L_RSEL14 L_RSEL15
+     L_CSEL READY VALID L_FLUSH] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 input_load=1e-12
+ t_rise=1e-9 t_fall=1e-9)

.ends sequencer
