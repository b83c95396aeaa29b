adc_comparator: the column ADC's comparator alone, four pixel levels at the 12-bit and the 10-bit slope

* a conversion: S_in closes at 0 and the ramp resets at 10 ns, AZ closes at 150 ns, once COL has
* settled on the reference, and opens at 630 ns, the ramp steps down at 650 ns, COL moves to the
* pixel's level at 700 ns, the count starts at 1 us; S_in opens 50 ns after the count
.param tclk = 4n
.param window = 0.70
.param step = 0.065
.param ramp0 = 0.8
.param colref = 1.05
.param tcount = 1u
.param tgap = 200n
.param bits = 12
.param period = {tcount + 2**bits*tclk + tgap}
.param tback = {tcount + 2**bits*tclk + 100n}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* a conversion every period from 0, the first from the operating point with AZ and S_in closed
Vconv conv 0 pulse({vdd} 0 {tcount + 2**bits*tclk + 50n} 5n 5n {tgap - 60n} {period})
Vaz az 0 pulse({vdd} 0 630n 5n 5n {period - 490n} {period})

* the ramp: start level, the step down after AZ, the rise over 2**bits counts; each period
* begins where the last one ended, at the top with the step taken
Vstart ramp0 0 {ramp0}
Vstep rstep ramp0 pulse({-step} 0 10n 20n 20n 620n {period})
Vrise ramp rstep pulse({window} 0 10n 20n {2**bits*tclk} {tcount - 30n} {period})

* COL: the reference, then a pixel 0.55 V below it to prime, then 0, 0.2, 0.4 and 0.55 V below,
* through the follower's output resistance onto the column's capacitance
Vpix pix 0 pwl(0 {colref} 700n {colref} 720n {colref - 0.55}
+ {tback} {colref - 0.55} {tback + 20n} {colref}
+ {2*period + 700n} {colref} {2*period + 720n} {colref - 0.2}
+ {2*period + tback} {colref - 0.2} {2*period + tback + 20n} {colref}
+ {3*period + 700n} {colref} {3*period + 720n} {colref - 0.4}
+ {3*period + tback} {colref - 0.4} {3*period + tback + 20n} {colref}
+ {4*period + 700n} {colref} {4*period + 720n} {colref - 0.55}
+ {4*period + tback} {colref - 0.55} {4*period + tback + 20n} {colref})
Rsf pix col 10k
Ccol col 0 1.1p

xcmp vdd vddd 0 conv az col ramp out comparator

* reltol 1e-4 leaves x some 60 uV loose, which moves a flip by half a nanosecond
.options method=gear reltol=1e-6
.control
set num_threads=1
save v(vdd) v(vddd) v(az) v(conv) v(pix) v(col) v(ramp) v(out) i(vdd) i(vddd)
* five conversions of 17.584 us
tran 0.5n 87.92u 0 5n
write adc_comparator_12.raw
alterparam bits = 10
reset
* reset drops the save list
save v(vdd) v(vddd) v(az) v(conv) v(pix) v(col) v(ramp) v(out) i(vdd) i(vddd)
* five conversions of 5.296 us
tran 0.5n 26.48u 0 2n
write adc_comparator_10.raw
.endc
.end
