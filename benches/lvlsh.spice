lvlsh: level-shifting driver, edge delays, low level and rest current

.include benches/conditions.spice
* power-up, input edges, stop
.param tpu = 20n
.param trise_in = 60n
.param tfall_in = 130n
.param tstop = 200n

* supplies, ramped from 0 so the latch has to find its state from IN alone
Vdd1  vdd1  0 pwl(0 0 {tpu} {vdd})
Vdd2  vdd2  0 pwl(0 0 {tpu} {vdd})
Vddd1 vddd1 0 pwl(0 0 {tpu} {vddd})
Vddd2 vddd2 0 pwl(0 0 {tpu} {vddd})
Vvab  vab   0 pwl(0 0 {tpu} {vab})

* input at the corner's VDDD, 1 ns edges
Vstim stim 0 pwl(0 0 {trise_in} 0 {trise_in+0.1n} 1 {tfall_in} 1 {tfall_in+0.1n} 0)
Aadc [stim] [dstim] adc_in
.model adc_in adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
Adac [dstim] [in] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n input_load=1e-15)

* X1 low at VSS, X2 at VAB as the DRST driver
*  VDD   VDDD  VSS VLO IN OUT   OUTB
X1 vdd1  vddd1 0   0   in out1 outb1 lvlsh
X2 vdd2  vddd2 0   vab in out2 outb2 lvlsh
* largest driver load
Cout1  out1  0 150f
Coutb1 outb1 0 150f
Cout2  out2  0 150f
Coutb2 outb2 0 150f

.options method=gear reltol=1e-4
.save v(in) v(out1) v(outb1) v(out2) v(outb2) i(vdd1) i(vdd2) i(vddd1) i(vddd2)
.tran 10p {tstop}

.csparam vdd = {vdd}
.csparam vddd = {vddd}
.csparam vab = {vab}

.control
set num_threads=1
run
* print only when every check passed; a check that cannot run leaves its flag at 0
let ok_start = 0
let ok_delay = 0
let ok_rest = 0
let td0 = 40n
let vin50 = vddd/2
let v50a = vdd/2
let v50b = (vdd + vab)/2

* defined start, IN low
meas tran s_out1 find v(out1) at=50n > /dev/null
meas tran s_outb1 find v(outb1) at=50n > /dev/null
meas tran s_out2 find v(out2) at=50n > /dev/null
meas tran s_outb2 find v(outb2) at=50n > /dev/null
if (s_out1 < 0.1*vdd) & (s_outb1 > 0.9*vdd) & (abs(s_out2 - vab) < 0.05) & (s_outb2 > 0.9*vdd)
  let ok_start = 1
else
  echo "ERROR: lvlsh did not start in its defined state (IN low -> OUT low)"
end

* edge delays, preset to -1 so a failed measure never leaves an old value
let d1 = -1
let d2 = -1
let d3 = -1
let d4 = -1
let d5 = -1
let d6 = -1
let d7 = -1
let d8 = -1
meas tran d1 trig v(in) val=vin50 rise=1 td=td0 targ v(out1)  val=v50a rise=1 td=td0 > /dev/null
meas tran d2 trig v(in) val=vin50 fall=1 td=td0 targ v(out1)  val=v50a fall=1 td=td0 > /dev/null
meas tran d3 trig v(in) val=vin50 rise=1 td=td0 targ v(outb1) val=v50a fall=1 td=td0 > /dev/null
meas tran d4 trig v(in) val=vin50 fall=1 td=td0 targ v(outb1) val=v50a rise=1 td=td0 > /dev/null
meas tran d5 trig v(in) val=vin50 rise=1 td=td0 targ v(out2)  val=v50b rise=1 td=td0 > /dev/null
meas tran d6 trig v(in) val=vin50 fall=1 td=td0 targ v(out2)  val=v50b fall=1 td=td0 > /dev/null
meas tran d7 trig v(in) val=vin50 rise=1 td=td0 targ v(outb2) val=v50b fall=1 td=td0 > /dev/null
meas tran d8 trig v(in) val=vin50 fall=1 td=td0 targ v(outb2) val=v50b rise=1 td=td0 > /dev/null
let dall = vector(8)
let dall[0] = d1
let dall[1] = d2
let dall[2] = d3
let dall[3] = d4
let dall[4] = d5
let dall[5] = d6
let dall[6] = d7
let dall[7] = d8
if vecmin(dall) > 0
  let ok_delay = 1
else
  echo "ERROR: an edge delay measure failed"
  print dall
end

* rest levels and currents, IN high and low
let vlo2 = -1
let ihi1 = -1
let ilo1 = -1
let ihi2 = -1
let ilo2 = -1
let isum1 = -i(vdd1) - i(vddd1)
let isum2 = -i(vdd2) - i(vddd2)
let vhi1 = -1
let vhi2 = -1
let vlob1 = -1
let vlob2 = -1
meas tran vlo2 avg v(out2) from=190n to=200n > /dev/null
meas tran vhi1 avg v(out1) from=120n to=130n > /dev/null
meas tran vhi2 avg v(out2) from=120n to=130n > /dev/null
meas tran vlob1 avg v(outb1) from=120n to=130n > /dev/null
meas tran vlob2 avg v(outb2) from=120n to=130n > /dev/null
meas tran ihi1 avg isum1 from=120n to=130n > /dev/null
meas tran ilo1 avg isum1 from=190n to=200n > /dev/null
meas tran ihi2 avg isum2 from=120n to=130n > /dev/null
meas tran ilo2 avg isum2 from=190n to=200n > /dev/null
* full swing at rest
if (vlo2 > 0) & (ihi1 > -1) & (ilo1 > -1) & (ihi2 > -1) & (ilo2 > -1)
  if (vhi1 > 0.99*vdd) & (vhi2 > 0.99*vdd) & (vlob1 < 0.01*vdd) & (vlob1 > -1) & (abs(vlob2 - vab) < 0.01*vdd)
    let ok_rest = 1
  else
    echo "ERROR: an output does not swing VLO..VDD at rest"
  end
else
  echo "ERROR: a level or rest-current measure failed"
end

if (ok_start = 1) & (ok_delay = 1) & (ok_rest = 1)
  let drise = d1*1e9
  let dfall = d2*1e9
  let dmax = vecmax(dall)*1e9
  let iqv = vector(4)
  let iqv[0] = abs(ihi1)
  let iqv[1] = abs(ilo1)
  let iqv[2] = abs(ihi2)
  let iqv[3] = abs(ilo2)
  let iq = vecmax(iqv)*1e9
  echo "delay_rise_ns = $&drise"
  echo "delay_fall_ns = $&dfall"
  echo "delay_ns = $&dmax"
  echo "vlo_out_v = $&vlo2"
  echo "iq_na = $&iq"
end
.endc
.end
