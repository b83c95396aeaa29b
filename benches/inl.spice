inl: best-fit INL from the hold node to OUT over the 0.6 V span below dark
.include benches/conditions.spice
.include benches/photodiode.spice
.include spice/column.spice
.include spice/channel.spice
.param iph0=0 iph1={i_over} iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0
.include benches/channel_fixture.spice
.include benches/frames.spice
* rows 1 to 15 off
Vl_rsel1 l_rsel1 0 0
Vl_rsel2 l_rsel2 0 0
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
* hold of pixel 0 forced, dark level less a staircase
.param t_track={t_frame_end}
.param t_force={t_frame_end+40n}
.param t_step=200n
.param t_sweep={t_force+400n}
.param n_step=25
Ebuf hbuf 0 xch.xcol.xpix0_hold 0 1
Strack hbuf htrack ctl_track 0 sw_ideal
Vctl_track ctl_track 0 pwl(0 1 {t_track} 1 {t_track+1n} 0)
Ctrack htrack 0 1p
Vstair stair 0 pwl(0 0
+ {t_sweep+0*t_step+t_step} -0.000 {t_sweep+0*t_step+t_step+1n} -0.025
+ {t_sweep+1*t_step+t_step} -0.025 {t_sweep+1*t_step+t_step+1n} -0.050
+ {t_sweep+2*t_step+t_step} -0.050 {t_sweep+2*t_step+t_step+1n} -0.075
+ {t_sweep+3*t_step+t_step} -0.075 {t_sweep+3*t_step+t_step+1n} -0.100
+ {t_sweep+4*t_step+t_step} -0.100 {t_sweep+4*t_step+t_step+1n} -0.125
+ {t_sweep+5*t_step+t_step} -0.125 {t_sweep+5*t_step+t_step+1n} -0.150
+ {t_sweep+6*t_step+t_step} -0.150 {t_sweep+6*t_step+t_step+1n} -0.175
+ {t_sweep+7*t_step+t_step} -0.175 {t_sweep+7*t_step+t_step+1n} -0.200
+ {t_sweep+8*t_step+t_step} -0.200 {t_sweep+8*t_step+t_step+1n} -0.225
+ {t_sweep+9*t_step+t_step} -0.225 {t_sweep+9*t_step+t_step+1n} -0.250
+ {t_sweep+10*t_step+t_step} -0.250 {t_sweep+10*t_step+t_step+1n} -0.275
+ {t_sweep+11*t_step+t_step} -0.275 {t_sweep+11*t_step+t_step+1n} -0.300
+ {t_sweep+12*t_step+t_step} -0.300 {t_sweep+12*t_step+t_step+1n} -0.325
+ {t_sweep+13*t_step+t_step} -0.325 {t_sweep+13*t_step+t_step+1n} -0.350
+ {t_sweep+14*t_step+t_step} -0.350 {t_sweep+14*t_step+t_step+1n} -0.375
+ {t_sweep+15*t_step+t_step} -0.375 {t_sweep+15*t_step+t_step+1n} -0.400
+ {t_sweep+16*t_step+t_step} -0.400 {t_sweep+16*t_step+t_step+1n} -0.425
+ {t_sweep+17*t_step+t_step} -0.425 {t_sweep+17*t_step+t_step+1n} -0.450
+ {t_sweep+18*t_step+t_step} -0.450 {t_sweep+18*t_step+t_step+1n} -0.475
+ {t_sweep+19*t_step+t_step} -0.475 {t_sweep+19*t_step+t_step+1n} -0.500
+ {t_sweep+20*t_step+t_step} -0.500 {t_sweep+20*t_step+t_step+1n} -0.525
+ {t_sweep+21*t_step+t_step} -0.525 {t_sweep+21*t_step+t_step+1n} -0.550
+ {t_sweep+22*t_step+t_step} -0.550 {t_sweep+22*t_step+t_step+1n} -0.575
+ {t_sweep+23*t_step+t_step} -0.575 {t_sweep+23*t_step+t_step+1n} -0.600
+ {t_sweep+25*t_step} -0.600)
Eforce hf 0 vol='v(htrack)+v(stair)'
Sforce xch.xcol.xpix0_hold hf ctl_force 0 sw_ideal
Vctl_force ctl_force 0 pwl(0 0 {t_force} 0 {t_force+1n} 1)
.model sw_ideal sw vt=0.5 vh=0.1 ron=1 roff=1e16
* row 0, then the column select
Vl_rsel0 l_rsel0 0 pwl(0 0 {t_force} 0 {t_force+1n} {vddd})
Vl_csel l_csel 0 pwl(0 0 {t_force+100n} 0 {t_force+101n} {vddd})
.param t_meas={t_frame_end}
.csparam t_meas={t_meas}
.csparam t_sweep={t_sweep}
.csparam t_step={t_step}
.csparam t_stop={t_sweep+n_step*t_step+10n}
* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA
.options method=gear reltol=1e-5 gmin=1e-15
.save v(xch.xcol.xpix0_hold) v(xch.xcol.xpix1_hold) v(out) v(hf) v(xch.col)
.control
set num_threads=1
tran 1n $&t_stop 0 10n uic
meas tran dark find v(xch.xcol.xpix0_hold) at=$&t_meas > /dev/null
meas tran lit find v(xch.xcol.xpix1_hold) at=$&t_meas > /dev/null
let span = dark - lit
echo "dark_v = $&dark"
echo "hold_span_v = $&span"
echo "$&span" > hold_span.txt
echo "$&t_sweep $&t_step" > inl_steps.txt
write inl.raw v(out) v(hf) v(xch.col)
.endc
.end
