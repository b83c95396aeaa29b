settle: read settling to within 2 mV of final, into 5 pF
.include benches/conditions.spice
.include benches/photodiode.spice
.include spice/column.spice
.include spice/channel.spice
.param iph0=0 iph1={i_over} iph2={i_bot/2} iph3={i_bot} iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0
.include benches/channel_fixture.spice
.include benches/frames.spice
* six reads, the last after 100 us idle
.param t_r1={t_frame_end+100n}
.param t_r2={t_r1+600n}
.param t_r3={t_r2+600n}
.param t_r4={t_r3+600n}
.param t_r5={t_r4+600n}
.param t_r6={t_r5+600n+100u}
Vl_rsel0 l_rsel0 0 pwl(0 0
+ {t_r1} 0 {t_r1+1n} {vddd} {t_r1+400n+120n} {vddd} {t_r1+400n+121n} 0
+ {t_r3} 0 {t_r3+1n} {vddd} {t_r3+400n+120n} {vddd} {t_r3+400n+121n} 0)
Vl_rsel1 l_rsel1 0 pwl(0 0
+ {t_r2} 0 {t_r2+1n} {vddd} {t_r2+400n+120n} {vddd} {t_r2+400n+121n} 0)
Vl_rsel2 l_rsel2 0 pwl(0 0
+ {t_r4} 0 {t_r4+1n} {vddd} {t_r4+400n+120n} {vddd} {t_r4+400n+121n} 0
+ {t_r6} 0 {t_r6+1n} {vddd} {t_r6+400n+120n} {vddd} {t_r6+400n+121n} 0)
Vl_rsel3 l_rsel3 0 pwl(0 0
+ {t_r5} 0 {t_r5+1n} {vddd} {t_r5+400n+120n} {vddd} {t_r5+400n+121n} 0)
* rows 4 to 15 off
Vl_rsel4 l_rsel4 0 0
Vl_rsel5 l_rsel5 0 0
Vl_rsel6 l_rsel6 0 0
Vl_rsel7 l_rsel7 0 0
Vl_rsel8 l_rsel8 0 0
Vl_rsel9 l_rsel9 0 0
Vl_rsel10 l_rsel10 0 0
Vl_rsel11 l_rsel11 0 0
Vl_rsel12 l_rsel12 0 0
Vl_rsel13 l_rsel13 0 0
Vl_rsel14 l_rsel14 0 0
Vl_rsel15 l_rsel15 0 0
* column select, 400 ns a read
Vl_csel l_csel 0 pwl(0 0
+ {t_r1+100n} 0 {t_r1+101n} {vddd} {t_r1+100n+400n} {vddd} {t_r1+101n+400n} 0
+ {t_r2+100n} 0 {t_r2+101n} {vddd} {t_r2+100n+400n} {vddd} {t_r2+101n+400n} 0
+ {t_r3+100n} 0 {t_r3+101n} {vddd} {t_r3+100n+400n} {vddd} {t_r3+101n+400n} 0
+ {t_r4+100n} 0 {t_r4+101n} {vddd} {t_r4+100n+400n} {vddd} {t_r4+101n+400n} 0
+ {t_r5+100n} 0 {t_r5+101n} {vddd} {t_r5+100n+400n} {vddd} {t_r5+101n+400n} 0
+ {t_r6+100n} 0 {t_r6+101n} {vddd} {t_r6+100n+400n} {vddd} {t_r6+101n+400n} 0)
.csparam t_meas={t_frame_end}
.csparam t_stop={t_r6+600n}
* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA
.options method=gear reltol=1e-5 gmin=1e-15
.save v(xch.xcol.xpix0_hold) v(xch.xcol.xpix1_hold) v(xch.xcol.xpix2_hold) v(xch.xcol.xpix3_hold) v(out) v(l_csel)
.control
set num_threads=1
* step ceiling 100 ns so the 100 us idle runs fast; 20 ns moved settle_ns by 0.15 ns at tt
tran 1n $&t_stop 0 100n uic
* preset to -1, so a failed measure stops the bench instead of keeping an old value
let dark = -1
let lit = -1
let mid = -1
let bottom = -1
meas tran dark find v(xch.xcol.xpix0_hold) at=$&t_meas > /dev/null
meas tran lit find v(xch.xcol.xpix1_hold) at=$&t_meas > /dev/null
meas tran mid find v(xch.xcol.xpix2_hold) at=$&t_meas > /dev/null
meas tran bottom find v(xch.xcol.xpix3_hold) at=$&t_meas > /dev/null
if (dark < 0) | (lit < 0) | (mid < 0) | (bottom < 0)
  echo "ERROR: settle: a hold measure failed"
  quit 2
end
let span = dark - lit
echo "hold_dark_v = $&dark"
echo "hold_mid_v = $&mid"
echo "hold_bottom_v = $&bottom"
echo "hold_overlit_v = $&lit"
echo "hold_span_v = $&span"
write settle.raw v(out) v(l_csel)
.endc
.end
