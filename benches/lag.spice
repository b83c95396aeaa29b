lag: image lag after a bright frame, and dark-level drift over 30 frames
.include benches/conditions.spice
.include benches/photodiode.spice

.param t_per={880n+t_int}
.param n_frame=30
.csparam t_f1={t_f1}
.csparam t_per={t_per}
.csparam t_f1_hold={t_f1+470n}
.csparam n_frame={n_frame}
.csparam t_stop={t_f1+(n_frame+1)*t_per}

* supplies ramped from 0 V
Vdd vdd 0 pwl(0 0 20n {vdd})
Vddd vddd 0 pwl(0 0 20n {vddd})
Vab vab 0 pwl(0 0 20n {vab})

* sequencer signals, frame pulses in series with the flush
Vf_drst l_drst f_drst pwl(0 {vddd} 400n {vddd} 401n 0)
Vp_drst f_drst 0 pulse(0 {vddd} {t_f1+480n} 1n 1n 399n {t_per})
Vf_crst l_crst f_crst pwl(0 {vddd} 400n {vddd} 401n 0)
Vp_crst f_crst 0 pulse(0 {vddd} {t_f1} 1n 1n 199n {t_per})
Vl_smp l_smp 0 pulse(0 {vddd} {t_f1+240n} 1n 1n 199n {t_per})
Vf_flush l_flush f_flush pwl(0 {vddd} 160n {vddd} 161n 0)
Vp_flush f_flush p_flush pulse(0 {vddd} {t_f1} 1n 1n 79n {t_per})
Vq_flush p_flush 0 pulse(0 {vddd} {t_f1+480n} 1n 1n 159n {t_per})

* drivers and line loads
.include benches/pixel_drivers.spice

* pixels unselected, COL at 0 V
Vrs rs 0 0
Vcol col 0 0
* B stays dark
Xb vdd vrst pd_b drst crst smp rs col 0 pixel
Xpd_b pd_b 0 photodiode iph=0
* A and O: lit before frame 2 only
.param t_on={t_f1+881n}
.param t_off={t_f1+t_per+440n}
Xa vdd vrst pd_a drst crst smp rs col 0 pixel
Xpd_a pd_a 0 photodiode iph=0
Ilit_a pd_a 0 pwl(0 0 {t_on} 0 {t_on+1n} {4*i_bot} {t_off} {4*i_bot} {t_off+1n} 0)
Xo vdd vrst pd_o drst crst smp rs col 0 pixel
Xpd_o pd_o 0 photodiode iph=0
Ilit_o pd_o 0 pwl(0 0 {t_on} 0 {t_on+1n} {i_over} {t_off} {i_over} {t_off+1n} 0)

* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA
.options method=gear reltol=1e-5 gmin=1e-15
.save v(xa.hold) v(xb.hold) v(xo.hold)
.control
set num_threads=1
tran 2n $&t_stop 0 5n uic

* holds 30 ns after each SMP, preset to -1 so a failed measure stops the bench. The drift
* skips the priming frame, whose dark current runs only from the power-up reset (0.5 us,
* not 4.4 us), so 30 frames of equal integration follow it.
let n = $&n_frame
let hb = vector(n)
let k = 0
while k < n
  let tk = t_f1 + (k + 1)*t_per + 470n
  let h = -1
  meas tran h find v(xb.hold) at=$&tk > /dev/null
  if h < 0
    echo "ERROR: lag: no hold of the dark pixel at frame $&k"
    quit 2
  end
  let hb[k] = h
  let k = k + 1
end
let t3 = t_f1 + 2*t_per + 470n
let ha = -1
let ho = -1
let hb3 = -1
let hbr = -1
meas tran ha find v(xa.hold) at=$&t3 > /dev/null
meas tran ho find v(xo.hold) at=$&t3 > /dev/null
meas tran hb3 find v(xb.hold) at=$&t3 > /dev/null
let t2 = t_f1 + t_per + 470n
meas tran hbr find v(xa.hold) at=$&t2 > /dev/null
if (ha < 0) | (ho < 0) | (hb3 < 0) | (hbr < 0)
  echo "ERROR: lag: a hold measure failed"
  quit 2
end
let bright_mv = 1000*(hb3 - hbr)
let lag_a = 1000*abs(ha - hb3)
let lag_o = 1000*abs(ho - hb3)
let lag = lag_a
if lag_o > lag_a
  let lag = lag_o
end
let hp = -1
meas tran hp find v(xb.hold) at=$&t_f1_hold > /dev/null
if hp < 0
  echo "ERROR: lag: no hold of the dark pixel in the priming frame"
  quit 2
end
let dark_short = 1000*(hp - hb[0])
let drift = 1000*(vecmax(hb) - vecmin(hb))
let dark_first = hb[0]
let dark_last = hb[n - 1]
echo "hold_dark_first_v = $&dark_first"
echo "hold_dark_last_v = $&dark_last"
echo "bright_signal_mv = $&bright_mv"
echo "lag_4x_mv = $&lag_a"
echo "lag_overlit_mv = $&lag_o"
echo "lag_mv = $&lag"
echo "priming_minus_first_mv = $&dark_short"
echo "drift_mv = $&drift"
.endc
.end
