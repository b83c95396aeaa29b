adc_refrow: the ADC's reference row beside one dark pixel on one column sink
.include benches/conditions.spice
.include benches/photodiode.spice
.include benches/frames.spice

* after the second frame: the reference read, one idle cycle, then the dark pixel's read, each
* sampled 300 ns after its RSEL rises as in a conversion
.param t_rd={t_frame_end+20n}
.param t_ref={t_rd+300n}
.param t_pix_on={t_rd+340n}
.param t_pix={t_pix_on+300n}
.csparam t_ref={t_ref}
.csparam t_pix={t_pix}
.csparam t_stop={t_pix+5n}
.csparam vdd_v={vdd}

* supplies ramp from 0 V as at power-up
Vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 20n {vddd})
Vab vab 0 dc {vab} pwl(0 0 20n {vab})
Ib vdd ibias dc {ibias} pwl(0 0 20n {ibias})

* frame drivers shared by both rows, and a select driver each
.include benches/pixel_drivers.spice
Xdrv_rs_ref vdd vddd 0 0 l_rs_ref rsel_ref rsel_ref_b lvlsh
Xdrv_rs_pix vdd vddd 0 0 l_rs_pix rsel_pix rsel_pix_b lvlsh
Vl_rs_ref l_rs_ref 0 pwl(0 0 {t_rd} 0 {t_rd+1n} {vddd} {t_rd+320n} {vddd} {t_rd+321n} 0)
Vl_rs_pix l_rs_pix 0 pwl(0 0 {t_pix_on} 0 {t_pix_on+1n} {vddd})

* COL wiring of the drawn column
Cwire col 0 81f

* the reference row and one dark pixel
Xref vdd vrst pd_ref drst crst smp rsel_ref col 0 refrow
Xpix vdd vrst pd drst crst smp rsel_pix col 0 pixel
Xpd pd 0 photodiode iph=0

* the core's column sink (5 uA); INP only biases its amplifier
Xcore vdd 0 ibias col inp out out core
Cload out 0 5p
Vinp inp 0 dc 1.0

* capacitance: each row with its switches off and its follower read on an ideal 5 uA sink, hold
* and PD biased near the dark level through 1 TOhm; AC current into the hold
Vrow_on row_on 0 {vdd}
Vb bias 0 {vdd-1.0}
Xref_c vdd vdd pd_rc vab 0 0 row_on col_rc 0 refrow
Isink_rc col_rc 0 5u
Rb_rh xref_c.hold bias 1T
Rb_rp pd_rc bias 1T
Iac_rh 0 xref_c.hold dc 0 ac 1
Iac_rp 0 pd_rc dc 0 ac 0
Xpix_c vdd vdd pd_pc vab 0 0 row_on col_pc 0 pixel
Xpd_c pd_pc 0 photodiode iph=0
Isink_pc col_pc 0 5u
Rb_ph xpix_c.hold bias 1T
Rb_pp pd_pc bias 1T
Iac_ph 0 xpix_c.hold dc 0 ac 1
Iac_pp 0 pd_pc dc 0 ac 0

* the run's temperature as a voltage, for kT
Btemp temp_c 0 v={temper}

* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA
.options method=gear reltol=1e-5 gmin=1e-15
.save v(col) v(xref.hold) v(xpix.hold) v(temp_c) v(xref_c.hold) v(xpix_c.hold) v(pd_rc) v(pd_pc)
.control
set num_threads=1
option numdgt=7
tran 1n $&t_stop 0 5n uic

* every measure preset to -1, so one that fails stops the bench
let col_ref = -1
let col_pix = -1
let hold_ref = -1
let hold_pix = -1
meas tran col_ref find v(col) at=$&t_ref > /dev/null
meas tran col_pix find v(col) at=$&t_pix > /dev/null
meas tran hold_ref find v(xref.hold) at=$&t_ref > /dev/null
meas tran hold_pix find v(xpix.hold) at=$&t_pix > /dev/null
let lv = vector(4)
let lv[0] = col_ref
let lv[1] = col_pix
let lv[2] = hold_ref
let lv[3] = hold_pix
if vecmin(lv) <= 0
  echo "ERROR: adc_refrow: a read or hold measure failed"
  quit 2
end
let margin = 1000*(col_ref - col_pix)
let hold_margin = 1000*(hold_ref - hold_pix)
let vdd_less_hold = vdd_v - hold_pix
echo "col_ref_v = $&col_ref"
echo "col_dark_v = $&col_pix"
echo "hold_ref_v = $&hold_ref"
echo "hold_dark_v = $&hold_pix"
echo "vdd_less_dark_hold_v = $&vdd_less_hold"
echo "hold_margin_mv = $&hold_margin"
echo "margin_mv = $&margin"

* kT/C: the three sampled terms of a pixel (PD reset, hold reset, SMP opening) add up to kT/C_hold
op
let tk = v(temp_c) + 273.15
set tk_s = $&tk
ac lin 1 1meg 1meg
let c_hold_ref = imag(1/v(xref_c.hold))/(2*pi*1e6)
let c_hold_pix = imag(1/v(xpix_c.hold))/(2*pi*1e6)
set c_hold_ref_s = $&c_hold_ref
set c_hold_pix_s = $&c_hold_pix
alter iac_rh ac = 0
alter iac_ph ac = 0
alter iac_rp ac = 1
alter iac_pp ac = 1
ac lin 1 1meg 1meg
let tk = $tk_s
let c_hold_ref = $c_hold_ref_s
let c_hold_pix = $c_hold_pix_s
let c_pd_ref = imag(1/v(pd_rc))/(2*pi*1e6)
let c_pd_pix = imag(1/v(pd_pc))/(2*pi*1e6)
let cv = vector(4)
let cv[0] = c_hold_ref
let cv[1] = c_hold_pix
let cv[2] = c_pd_ref
let cv[3] = c_pd_pix
if vecmin(cv) <= 0
  echo "ERROR: adc_refrow: a capacitance is not positive"
  quit 2
end
let ktc_ref = 1e6*sqrt(1.380649e-23*tk/c_hold_ref)
let ktc_pix = 1e6*sqrt(1.380649e-23*tk/c_hold_pix)
let ktc_ratio = ktc_ref/ktc_pix
let share_ref = c_pd_ref/(c_pd_ref + c_hold_ref)
let share_pix = c_pd_pix/(c_pd_pix + c_hold_pix)
let c_hold_ref_ff = 1e15*c_hold_ref
let c_hold_pix_ff = 1e15*c_hold_pix
let c_pd_ref_ff = 1e15*c_pd_ref
let c_pd_pix_ff = 1e15*c_pd_pix
echo "temp_k = $&tk"
echo "c_hold_ref_ff = $&c_hold_ref_ff"
echo "c_hold_dark_ff = $&c_hold_pix_ff"
echo "c_pd_ref_ff = $&c_pd_ref_ff"
echo "c_pd_dark_ff = $&c_pd_pix_ff"
echo "share_ref = $&share_ref"
echo "share_dark = $&share_pix"
echo "ktc_dark_uv = $&ktc_pix"
echo "ktc_ref_uv = $&ktc_ref"
echo "ktc_ratio = $&ktc_ratio"
.endc
.end
