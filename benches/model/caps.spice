model caps: hold and photodiode capacitance of a pixel with its switches off, read
.include benches/conditions.spice
.include benches/photodiode.spice

Vdd vdd 0 {vdd}
Vab vab 0 {vab}
Vrow_on row_on 0 {vdd}

* capacitance: a pixel with its switches off and its follower read; AC current into hold and PD,
* each biased at mid span through 1 TOhm
Ib_c vdd ibias_c {ibias}
Xpc vdd vdd pd_c vab 0 0 row_on col_c 0 pixel
Xpd_c pd_c 0 photodiode iph=0
Rb_h xpc.hold hb 1T
Vb_h hb 0 {v_top-0.3}
Rb_pd pd_c pb 1T
Vb_pd pb 0 {v_top-0.3}
Iac_h 0 xpc.hold dc 0 ac 1
Iac_pd 0 pd_c dc 0 ac 0
Vamp_c amp_c 0 {v_top-1.2}
Xcore_c vdd 0 ibias_c col_c amp_c out_c out_c core
Cl_c out_c 0 5p


.csparam v_mid={v_top-0.3}
.options method=gear reltol=1e-5
.control
set num_threads=1
option numdgt=7
ac lin 1 1meg 1meg
let c_hold = imag(1/v(xpc.hold))/(2*pi*1e6)
print c_hold
alter iac_h ac = 0
alter iac_pd ac = 1
ac lin 1 1meg 1meg
let c_pd = imag(1/v(pd_c))/(2*pi*1e6)
print c_pd
.endc
.end
