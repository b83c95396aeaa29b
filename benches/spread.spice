spread: spread of ten consecutive reads of one pixel
.include benches/conditions.spice
.include benches/photodiode.spice
.include spice/column.spice
.include spice/channel.spice
.param i_sat=20u
.param iph0=0 iph1={i_sat} iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0
.include benches/channel_fixture.spice
.include benches/frames.spice
* a read every 360 ns, the over-lit pixel 1 once, then the dark pixel 2 ten times
.param t_s0={t_frame_end+100n}
.param t_s1={t_s0+360n}
.param t_s2={t_s1+360n}
.param t_s3={t_s2+360n}
.param t_s4={t_s3+360n}
.param t_s5={t_s4+360n}
.param t_s6={t_s5+360n}
.param t_s7={t_s6+360n}
.param t_s8={t_s7+360n}
.param t_s9={t_s8+360n}
.param t_s10={t_s9+360n}
Vl_rsel0 l_rsel0 0 0
Vl_rsel1 l_rsel1 0 pwl(0 0
+ {t_s0} 0 {t_s0+1n} {vddd} {t_s0+200n+120n} {vddd} {t_s0+200n+121n} 0)
Vl_rsel2 l_rsel2 0 pwl(0 0
+ {t_s1} 0 {t_s1+1n} {vddd} {t_s1+200n+120n} {vddd} {t_s1+200n+121n} 0
+ {t_s2} 0 {t_s2+1n} {vddd} {t_s2+200n+120n} {vddd} {t_s2+200n+121n} 0
+ {t_s3} 0 {t_s3+1n} {vddd} {t_s3+200n+120n} {vddd} {t_s3+200n+121n} 0
+ {t_s4} 0 {t_s4+1n} {vddd} {t_s4+200n+120n} {vddd} {t_s4+200n+121n} 0
+ {t_s5} 0 {t_s5+1n} {vddd} {t_s5+200n+120n} {vddd} {t_s5+200n+121n} 0
+ {t_s6} 0 {t_s6+1n} {vddd} {t_s6+200n+120n} {vddd} {t_s6+200n+121n} 0
+ {t_s7} 0 {t_s7+1n} {vddd} {t_s7+200n+120n} {vddd} {t_s7+200n+121n} 0
+ {t_s8} 0 {t_s8+1n} {vddd} {t_s8+200n+120n} {vddd} {t_s8+200n+121n} 0
+ {t_s9} 0 {t_s9+1n} {vddd} {t_s9+200n+120n} {vddd} {t_s9+200n+121n} 0
+ {t_s10} 0 {t_s10+1n} {vddd} {t_s10+200n+120n} {vddd} {t_s10+200n+121n} 0)
* other rows off
Vl_rsel3 l_rsel3 0 0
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
* column select, 200 ns a read
Vl_csel l_csel 0 pwl(0 0
+ {t_s0+100n} 0 {t_s0+101n} {vddd} {t_s0+100n+200n} {vddd} {t_s0+101n+200n} 0
+ {t_s1+100n} 0 {t_s1+101n} {vddd} {t_s1+100n+200n} {vddd} {t_s1+101n+200n} 0
+ {t_s2+100n} 0 {t_s2+101n} {vddd} {t_s2+100n+200n} {vddd} {t_s2+101n+200n} 0
+ {t_s3+100n} 0 {t_s3+101n} {vddd} {t_s3+100n+200n} {vddd} {t_s3+101n+200n} 0
+ {t_s4+100n} 0 {t_s4+101n} {vddd} {t_s4+100n+200n} {vddd} {t_s4+101n+200n} 0
+ {t_s5+100n} 0 {t_s5+101n} {vddd} {t_s5+100n+200n} {vddd} {t_s5+101n+200n} 0
+ {t_s6+100n} 0 {t_s6+101n} {vddd} {t_s6+100n+200n} {vddd} {t_s6+101n+200n} 0
+ {t_s7+100n} 0 {t_s7+101n} {vddd} {t_s7+100n+200n} {vddd} {t_s7+101n+200n} 0
+ {t_s8+100n} 0 {t_s8+101n} {vddd} {t_s8+100n+200n} {vddd} {t_s8+101n+200n} 0
+ {t_s9+100n} 0 {t_s9+101n} {vddd} {t_s9+100n+200n} {vddd} {t_s9+101n+200n} 0
+ {t_s10+100n} 0 {t_s10+101n} {vddd} {t_s10+100n+200n} {vddd} {t_s10+101n+200n} 0)
.csparam t_stop={t_s10+400n}
* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA
.options method=gear reltol=1e-5 gmin=1e-15
.save v(out) v(l_csel) v(l_smp) v(xch.xcol.xpix2_hold) v(xch.xcol.xpix3_hold)
.control
set num_threads=1
tran 1n $&t_stop 0 5n uic
write spread.raw v(out) v(l_csel) v(l_smp) v(xch.xcol.xpix2_hold) v(xch.xcol.xpix3_hold)
.endc
.end
