offset: untrimmed buffer offset, and one pixel's dark level on the column
.include benches/conditions.spice
.include benches/photodiode.spice
.include benches/frames.spice

* the sample instant of a read: RSEL up after the first frame, CSEL + 200 ns as the host samples
.param t_rd={t_f1+880n+20n}
.param t_smp={t_rd+300n}
.csparam t_smp={t_smp}
.csparam t_stop={t_smp+1n}

* supplies ramp from 0 V as at power-up; the dc values serve the operating point after the transient
Vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 20n {vddd})
Vab vab 0 dc {vab} pwl(0 0 20n {vab})
Ib vdd ibias dc {ibias} pwl(0 0 20n {ibias})

* drivers and line loads, and the row select
.include benches/pixel_drivers.spice
Xdrv_rsel vdd vddd 0 0 l_rsel rsel rsel_b lvlsh
Vl_rsel l_rsel 0 pwl(0 0 {t_rd} 0 {t_rd+1n} {vddd})

* COL wiring of the drawn column (its extraction)
Cwire col 0 81f

* one pixel, dark, read into the core's column sink (5 uA)
Xpix vdd vrst pd drst crst smp rsel col 0 pixel
Xpd pd 0 photodiode iph=0

* the core at unity gain into 5 pF; INP is moved to mid-span for the operating point
Xcore vdd 0 ibias col inp out out core
Cload out 0 5p
Vinp inp 0 dc 1.0

* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA
.options method=gear reltol=1e-5 gmin=1e-15
.save v(col) v(inp) v(out)
.control
set num_threads=1
tran 1n $&t_stop 0 5n uic
let dark = -1
meas tran dark find v(col) at=$&t_smp > /dev/null
if dark <= 0
  echo "ERROR: offset: no column level at the sample instant"
  quit 2
end
echo "dark_v = $&dark"

* mid-span: a hold 0.3 V below dark puts COL about 0.25 V lower (chain gain 0.82 at tt)
let vmid = dark - 0.25
echo "inp_v = $&vmid"
alter vinp dc = $&vmid
op
let offset_mv = 1000*(v(out) - v(inp))
echo "amp_offset_mv = $&offset_mv"
.endc
.end
