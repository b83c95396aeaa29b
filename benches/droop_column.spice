droop_column: hold-node droop of a pixel under two lit neighbours in the drawn column over 100 us
.include benches/conditions.spice
.include benches/photodiode.spice

* frame, read of row 7, 100 us hold
.param i_droop={1.4*i_bot}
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

* sequencer frame, shared by every row
Vrst vrst 0 pwl(0 {vab} 160n {vab} 162n {vdd}
+ {tf} {vdd} {tf+2n} {vab} {tf+80n} {vab} {tf+82n} {vdd}
+ {tf+480n} {vdd} {tf+482n} {vab} {tf+640n} {vab} {tf+642n} {vdd})
Vdrst drst 0 pwl(0 {vdd} 400n {vdd} 402n {vab} {tf+480n} {vab} {tf+482n} {vdd} {tf+880n} {vdd} {tf+882n} {vab})
Vcrst crst 0 pwl(0 {vdd} 400n {vdd} 402n 0 {tf} 0 {tf+2n} {vdd} {tf+200n} {vdd} {tf+202n} 0)
Vsmp smp 0 pwl(0 0 {tf+240n} 0 {tf+242n} {vdd} {tf+440n} {vdd} {tf+442n} 0)
Vrs_rd rs_rd 0 pwl(0 0 {t_rd} 0 {t_rd+2n} {vdd} {t_rd+300n} {vdd} {t_rd+302n} 0)
Vrs_off rs_off 0 0

* Row 7 is at the span bottom and is read before the hold. Rows 6 and 8 take the same light,
* so their diodes fall through the whole hold like row 7's own. An over-lit diode would reach
* its clamp within the first microsecond and move less. The other rows stay dark.
Xcol vdd vrst 0 drst crst smp
+ rs_off rs_off rs_off rs_off rs_off rs_off rs_off rs_rd rs_off rs_off rs_off rs_off rs_off rs_off rs_off rs_off
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 col column
Xpd0 pd0 0 photodiode iph=0
Xpd1 pd1 0 photodiode iph=0
Xpd2 pd2 0 photodiode iph=0
Xpd3 pd3 0 photodiode iph=0
Xpd4 pd4 0 photodiode iph=0
Xpd5 pd5 0 photodiode iph=0
Xpd6 pd6 0 photodiode iph={i_droop}
Xpd7 pd7 0 photodiode iph={i_droop}
Xpd8 pd8 0 photodiode iph={i_droop}
Xpd9 pd9 0 photodiode iph=0
Xpd10 pd10 0 photodiode iph=0
Xpd11 pd11 0 photodiode iph=0
Xpd12 pd12 0 photodiode iph=0
Xpd13 pd13 0 photodiode iph=0
Xpd14 pd14 0 photodiode iph=0
Xpd15 pd15 0 photodiode iph=0
Xcore vdd 0 ibias col col out out core
Cout out 0 5p

* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA;
* reltol 1e-5 because 1e-4 mis-integrates that slow drift
.options method=gear reltol=1e-5 gmin=1e-15 itl1=1000 itl6=1000
.save v(xcol.xpix7.hold) v(xcol.xpix3.hold) v(pd6) v(pd7) v(pd8)
.control
set num_threads=1
tran 2n $&tstop 0 20n
* every measure preset to -1, so one that fails stops the bench instead of leaving a figure
let h0 = -1
let h1 = -1
let hd0 = -1
let pd6a = -1
let pd6b = -1
let pd8a = -1
let pd8b = -1
meas tran h0 find v(xcol.xpix7.hold) at=$&t0 > /dev/null
meas tran h1 find v(xcol.xpix7.hold) at=$&t1 > /dev/null
meas tran hd0 find v(xcol.xpix3.hold) at=$&t0 > /dev/null
meas tran pd6a find v(pd6) at=$&t0 > /dev/null
meas tran pd6b find v(pd6) at=$&t1 > /dev/null
meas tran pd8a find v(pd8) at=$&t0 > /dev/null
meas tran pd8b find v(pd8) at=$&t1 > /dev/null
let hv = vector(7)
let hv[0] = h0
let hv[1] = h1
let hv[2] = hd0
let hv[3] = pd6a
let hv[4] = pd6b
let hv[5] = pd8a
let hv[6] = pd8b
if vecmin(hv) <= 0
  echo "ERROR: droop_column: a hold or PD measure failed"
  quit 2
end
let depth = hd0 - h0
let fall6 = pd6a - pd6b
let fall8 = pd8a - pd8b
let droop = 1000*abs(h1 - h0)
echo "hold_dark_v = $&hd0"
echo "depth_v = $&depth"
echo "pd_fall_above_v = $&fall8"
echo "pd_fall_below_v = $&fall6"
* the row under test 0.6 V below dark
if depth < 0.6
  echo "ERROR: droop_column: row 7 is less than 0.6 V below the dark level"
  quit 2
end
echo "droop_mv = $&droop"
.endc
.end
