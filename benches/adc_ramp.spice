adc_ramp: the column ADC's ramp alone, a 12-bit then a 10-bit conversion

* one conversion: RST high from its start, STEP rising once AZ has ended, RST falling, and the
* count 150 ns later, once the integrator runs on its slope. The channel allows 500 ns to the end
* of AZ and 300 ns from STEP to the release; the bench holds each level longer, so that a slow
* tail shows in the settling times.
.param tclk = 4n
.param tstep = 1u
.param trelease = 1.85u
.param tcount = 2u
.param tedge = 1n
.param t12 = {tcount + 4096*tclk}
.param t10 = {t12 + tcount + 1024*tclk}

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
* 1 uA in both modes: FAST switches the integrated current inside the cell
Iramp vbias iramp 1u

* conversion 1 in 12-bit mode from the operating point, conversion 2 in 10-bit mode right after
* the first, so the reset starts from the top of a 12-bit ramp
Vrst rst 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0
+ {t12} 0 {t12+tedge} {vdd} {t12+trelease} {vdd} {t12+trelease+tedge} 0)
Vstep step 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd}
+ {t12} {vdd} {t12+tedge} 0 {t12+tstep} 0 {t12+tstep+tedge} {vdd})
Vfast fast 0 pwl(0 0 {t12} 0 {t12+tedge} {vdd})
* marks the two count windows for the post
Vcount count 0 pwl(0 0 {tcount} 0 {tcount+tedge} 1 {t12} 1 {t12+tedge} 0
+ {t12+tcount} 0 {t12+tcount+tedge} 1 {t10} 1 {t10+tedge} 0)

xramp vdd 0 iramp rst step fast ramp ramp
* sixteen columns: C2 in series with C1 and the preamp's input, about 1 pF each, and the wire
Cload ramp 0 20p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(ramp) v(vdd) i(vdd) i(vbias) v(rst) v(step) v(count)
* to 100 ns past the 10-bit count (t10)
tran 1n 24.58u 0 4n
write adc_ramp.raw
.endc
.end
