model follower: the pixel's follower from a forced hold into the core's column sink
.include benches/conditions.spice
.include benches/photodiode.spice

Vdd vdd 0 {vdd}
Vab vab 0 {vab}
Vrow_on row_on 0 {vdd}

* follower: pixel hold forced, read into a core's column sink, the core's amp idle at mid level
Ib_f vdd ibias_f {ibias}
Xpf vdd vdd pd_f vab 0 0 row_on col_f 0 pixel
Xpd_f pd_f 0 photodiode iph=0
Vh_f xpf.hold 0 {v_top}
Vamp_f amp_f 0 {v_top-1.2}
Xcore_f vdd 0 ibias_f col_f amp_f out_f out_f core
Cl_f out_f 0 5p


.csparam v_top={v_top}
.csparam v_bot={v_top-0.6}
.options method=gear reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vh_f $&v_bot $&v_top 0.01
wrdata follower.txt v(xpf.hold) v(col_f)
.endc
.end
