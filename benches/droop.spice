droop: hold-node droop of the pixel over 100 us
.include benches/conditions.spice
.include benches/photodiode.spice

* frame, read of C, 100 us hold
.param i_droop={1.4*i_bot}
.param t_off={400n+t_int+440n}
.param tf={400n+t_int}
.param t_rd={tf+900n}
.param t0={t_rd+300n+160n}
.param t1={t0+100u}
.csparam t0={t0}
.csparam t1={t1}
.csparam tstop={t1+100n}
Vdd vdd 0 {vdd}
Vab vab 0 {vab}
Ib vdd ibias {ibias}

* pixel A: hold at the top, PD over-lit
Vrst_a vrst_a 0 {vdd}
Vdrst_a drst_a 0 pwl(0 {vdd} {t_off} {vdd} {t_off+2n} {vab})
Vcrst_a crst_a 0 pwl(0 {vdd} {t_off} {vdd} {t_off+2n} 0)
Vsmp_a smp_a 0 pwl(0 {vdd} {t_off} {vdd} {t_off+2n} 0)
Vcol0 col0 0 0
Vrs_off rs_off 0 0
Xa vdd vrst_a pd_a drst_a crst_a smp_a rs_off col0 0 pixel
Xpd_a pd_a 0 photodiode iph={i_over}

* sequencer frame for pixels B to E
Vrst vrst 0 pwl(0 {vab} 160n {vab} 162n {vdd}
+ {tf} {vdd} {tf+2n} {vab} {tf+80n} {vab} {tf+82n} {vdd}
+ {tf+480n} {vdd} {tf+482n} {vab} {tf+640n} {vab} {tf+642n} {vdd})
Vdrst drst 0 pwl(0 {vdd} 400n {vdd} 402n {vab} {tf+480n} {vab} {tf+482n} {vdd} {tf+880n} {vdd} {tf+882n} {vab})
Vdrst_on drst_on 0 pwl(0 {vdd} 400n {vdd} 402n {vab} {tf+480n} {vab} {tf+482n} {vdd})
Vcrst crst 0 pwl(0 {vdd} 400n {vdd} 402n 0 {tf} 0 {tf+2n} {vdd} {tf+200n} {vdd} {tf+202n} 0)
Vsmp smp 0 pwl(0 0 {tf+240n} 0 {tf+242n} {vdd} {tf+440n} {vdd} {tf+442n} 0)
Vrs_rd rs_rd 0 pwl(0 0 {t_rd} 0 {t_rd+2n} {vdd} {t_rd+300n} {vdd} {t_rd+302n} 0)

* pixel D: dark level
Xd vdd vrst pd_d drst crst smp rs_off col0 0 pixel
Xpd_d pd_d 0 photodiode iph=0

* pixel B: span bottom, PD to the clamp
Xb vdd vrst pd_b drst crst smp rs_off col0 0 pixel
Xpd_b pd_b 0 photodiode iph={i_droop}

* pixel E: span bottom, PD held at reset
Xe vdd vrst pd_e drst_on crst smp rs_off col0 0 pixel
Xpd_e pd_e 0 photodiode iph={i_droop}

* pixel C: span bottom, read before the hold
Xc vdd vrst pd_c drst crst smp rs_rd col_c 0 pixel
Xpd_c pd_c 0 photodiode iph={i_droop}
Xcore vdd 0 ibias col_c col_c out_c out_c core
Cout out_c 0 5p

* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA;
* reltol 1e-5 because 1e-4 mis-integrates that slow drift
.options method=gear reltol=1e-5 gmin=1e-15 itl1=1000 itl6=1000
.save v(xa.hold) v(pd_a) v(xd.hold) v(xb.hold) v(xe.hold) v(xc.hold)
.control
set num_threads=1
tran 2n $&tstop 0 20n
write droop.raw v(xa.hold) v(xb.hold) v(xc.hold) v(xd.hold) v(xe.hold)
* every measure preset to -1, so one that fails stops the bench instead of leaving a figure
let ha0 = -1
let ha1 = -1
let hd0 = -1
let hb0 = -1
let hb1 = -1
let he0 = -1
let he1 = -1
let hc0 = -1
let hc1 = -1
let pdmin = -1
meas tran ha0 find v(xa.hold) at=$&t0 > /dev/null
meas tran ha1 find v(xa.hold) at=$&t1 > /dev/null
meas tran hd0 find v(xd.hold) at=$&t0 > /dev/null
meas tran hb0 find v(xb.hold) at=$&t0 > /dev/null
meas tran hb1 find v(xb.hold) at=$&t1 > /dev/null
meas tran he0 find v(xe.hold) at=$&t0 > /dev/null
meas tran he1 find v(xe.hold) at=$&t1 > /dev/null
meas tran hc0 find v(xc.hold) at=$&t0 > /dev/null
meas tran hc1 find v(xc.hold) at=$&t1 > /dev/null
meas tran pdmin min v(pd_a) from=$&t0 to=$&t1 > /dev/null
let hv = vector(10)
let hv[0] = ha0
let hv[1] = ha1
let hv[2] = hd0
let hv[3] = hb0
let hv[4] = hb1
let hv[5] = he0
let hv[6] = he1
let hv[7] = hc0
let hv[8] = hc1
let hv[9] = pdmin
if vecmin(hv) <= 0
  echo "ERROR: droop: a hold or PD measure failed"
  quit 2
end
let da = 1000*abs(ha1 - ha0)
let db = 1000*abs(hb1 - hb0)
let de = 1000*abs(he1 - he0)
let dc = 1000*abs(hc1 - hc0)
let dv = vector(4)
let dv[0] = da
let dv[1] = db
let dv[2] = de
let dv[3] = dc
let depth = hd0 - hb0
let depth_e = hd0 - he0
let depth_c = hd0 - hc0
let droop = vecmax(dv)
echo "hold_top_v = $&ha0"
echo "hold_dark_v = $&hd0"
echo "depth_v = $&depth"
echo "droop_top_mv = $&da"
echo "droop_bottom_mv = $&db"
echo "droop_bottom_pd_reset_mv = $&de"
echo "droop_bottom_after_read_mv = $&dc"
echo "pd_min_v = $&pdmin"
* bottom pixels 0.6 V below dark
if (depth < 0.6) | (depth_e < 0.6) | (depth_c < 0.6)
  echo "ERROR: droop: a bottom pixel is less than 0.6 V below the dark level"
  quit 2
end
echo "droop_mv = $&droop"
.endc
.end
