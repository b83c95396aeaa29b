offset_frame: an offset frame, a dark frame and a lit frame, each read as a window of sixteen rows
.include benches/conditions.spice
.include benches/photodiode.spice
.include spice/column.spice
.include spice/channel.spice
.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0
.include benches/channel_fixture.spice

* offset frame after the power-up flush, then the dark and the lit frame one t_int apart
.param t_off={440n}
.param t_off_end={t_off+1320n}
.param t_dark={t_off_end+t_int}
.param t_lit={t_dark+880n+t_int}
.param t_period={t_int+880n}

* frame lines: power-up flush, offset frame (DRST first), dark frame, lit frame
Vl_drst l_drst 0 pwl(0 {vddd} 400n {vddd} 401n 0
+ {t_off} 0 {t_off+1n} {vddd} {t_off+400n} {vddd} {t_off+401n} 0
+ {t_off+920n} 0 {t_off+921n} {vddd} {t_off+1320n} {vddd} {t_off+1321n} 0
+ {t_dark+480n} 0 {t_dark+481n} {vddd} {t_dark+880n} {vddd} {t_dark+881n} 0
+ {t_lit+480n} 0 {t_lit+481n} {vddd} {t_lit+880n} {vddd} {t_lit+881n} 0)
Vl_crst l_crst 0 pwl(0 {vddd} 400n {vddd} 401n 0
+ {t_off+440n} 0 {t_off+441n} {vddd} {t_off+640n} {vddd} {t_off+641n} 0
+ {t_dark} 0 {t_dark+1n} {vddd} {t_dark+200n} {vddd} {t_dark+201n} 0
+ {t_lit} 0 {t_lit+1n} {vddd} {t_lit+200n} {vddd} {t_lit+201n} 0)
Vl_smp l_smp 0 pwl(0 0
+ {t_off+680n} 0 {t_off+681n} {vddd} {t_off+880n} {vddd} {t_off+881n} 0
+ {t_dark+240n} 0 {t_dark+241n} {vddd} {t_dark+440n} {vddd} {t_dark+441n} 0
+ {t_lit+240n} 0 {t_lit+241n} {vddd} {t_lit+440n} {vddd} {t_lit+441n} 0)
Vl_flush l_flush 0 pwl(0 {vddd} 160n {vddd} 161n 0
+ {t_off} 0 {t_off+1n} {vddd} {t_off+160n} {vddd} {t_off+161n} 0
+ {t_off+440n} 0 {t_off+441n} {vddd} {t_off+520n} {vddd} {t_off+521n} 0
+ {t_off+920n} 0 {t_off+921n} {vddd} {t_off+1080n} {vddd} {t_off+1081n} 0
+ {t_dark} 0 {t_dark+1n} {vddd} {t_dark+80n} {vddd} {t_dark+81n} 0
+ {t_dark+480n} 0 {t_dark+481n} {vddd} {t_dark+640n} {vddd} {t_dark+641n} 0
+ {t_lit} 0 {t_lit+1n} {vddd} {t_lit+80n} {vddd} {t_lit+81n} 0
+ {t_lit+480n} 0 {t_lit+481n} {vddd} {t_lit+640n} {vddd} {t_lit+641n} 0)

* A window read starts 20 ns after each frame. Row 0 is read as a single read, and every later
* row has 200 ns whose first 20 ns have CSEL alone. RSEL15 falls 20 ns after CSEL.
.param t_win={t_off_end+20n}
Vl_csel l_csel 0 pulse(0 {vddd} {t_win+100n} 1n 1n 3199n {t_period})
Vl_rsel0 l_rsel0 0 pulse(0 {vddd} {t_win} 1n 1n 299n {t_period})
Vl_rsel1 l_rsel1 0 pulse(0 {vddd} {t_win+320n} 1n 1n 179n {t_period})
Vl_rsel2 l_rsel2 0 pulse(0 {vddd} {t_win+520n} 1n 1n 179n {t_period})
Vl_rsel3 l_rsel3 0 pulse(0 {vddd} {t_win+720n} 1n 1n 179n {t_period})
Vl_rsel4 l_rsel4 0 pulse(0 {vddd} {t_win+920n} 1n 1n 179n {t_period})
Vl_rsel5 l_rsel5 0 pulse(0 {vddd} {t_win+1120n} 1n 1n 179n {t_period})
Vl_rsel6 l_rsel6 0 pulse(0 {vddd} {t_win+1320n} 1n 1n 179n {t_period})
Vl_rsel7 l_rsel7 0 pulse(0 {vddd} {t_win+1520n} 1n 1n 179n {t_period})
Vl_rsel8 l_rsel8 0 pulse(0 {vddd} {t_win+1720n} 1n 1n 179n {t_period})
Vl_rsel9 l_rsel9 0 pulse(0 {vddd} {t_win+1920n} 1n 1n 179n {t_period})
Vl_rsel10 l_rsel10 0 pulse(0 {vddd} {t_win+2120n} 1n 1n 179n {t_period})
Vl_rsel11 l_rsel11 0 pulse(0 {vddd} {t_win+2320n} 1n 1n 179n {t_period})
Vl_rsel12 l_rsel12 0 pulse(0 {vddd} {t_win+2520n} 1n 1n 179n {t_period})
Vl_rsel13 l_rsel13 0 pulse(0 {vddd} {t_win+2720n} 1n 1n 179n {t_period})
Vl_rsel14 l_rsel14 0 pulse(0 {vddd} {t_win+2920n} 1n 1n 179n {t_period})
Vl_rsel15 l_rsel15 0 pulse(0 {vddd} {t_win+3120n} 1n 1n 199n {t_period})

* light ladder, pixel k at k/15 of i_bot
* The light comes on in the dark frame's DRST, so the lit frame alone integrates it. The dark
* frame is then read under light, as a host reads while the next frame integrates.
.param t_light={t_dark+680n}
.param i_step={i_bot/15}
Ilit1 pd1 0 pwl(0 0 {t_light} 0 {t_light+1n} {1*i_step})
Ilit2 pd2 0 pwl(0 0 {t_light} 0 {t_light+1n} {2*i_step})
Ilit3 pd3 0 pwl(0 0 {t_light} 0 {t_light+1n} {3*i_step})
Ilit4 pd4 0 pwl(0 0 {t_light} 0 {t_light+1n} {4*i_step})
Ilit5 pd5 0 pwl(0 0 {t_light} 0 {t_light+1n} {5*i_step})
Ilit6 pd6 0 pwl(0 0 {t_light} 0 {t_light+1n} {6*i_step})
Ilit7 pd7 0 pwl(0 0 {t_light} 0 {t_light+1n} {7*i_step})
Ilit8 pd8 0 pwl(0 0 {t_light} 0 {t_light+1n} {8*i_step})
Ilit9 pd9 0 pwl(0 0 {t_light} 0 {t_light+1n} {9*i_step})
Ilit10 pd10 0 pwl(0 0 {t_light} 0 {t_light+1n} {10*i_step})
Ilit11 pd11 0 pwl(0 0 {t_light} 0 {t_light+1n} {11*i_step})
Ilit12 pd12 0 pwl(0 0 {t_light} 0 {t_light+1n} {12*i_step})
Ilit13 pd13 0 pwl(0 0 {t_light} 0 {t_light+1n} {13*i_step})
Ilit14 pd14 0 pwl(0 0 {t_light} 0 {t_light+1n} {14*i_step})
Ilit15 pd15 0 pwl(0 0 {t_light} 0 {t_light+1n} {15*i_step})

.csparam t_stop={t_lit+880n+20n+3340n}
* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA
.options method=gear reltol=1e-5 gmin=1e-15
.save v(out) v(l_csel)
.control
set num_threads=1
tran 1n $&t_stop 0 20n uic
write offset_frame.raw v(out) v(l_csel)
.endc
.end
