lvlsh: level-shifting driver, edge delays, low level, rest current and device stress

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
Vvab  vab2  0 pwl(0 0 {tpu} {vab})

* input at the corner's VDDD, 1 ns edges
Vstim stim 0 pwl(0 0 {trise_in} 0 {trise_in+0.1n} 1 {tfall_in} 1 {tfall_in+0.1n} 0)
Aadc [stim] [dstim] adc_in
.model adc_in adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
Adac [dstim] [in] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n input_load=1e-15)

* X1 low at VSS, X2 at VAB as the DRST driver
*  VDD   VDDD  VSS VLO IN OUT   OUTB
X1 vdd1  vddd1 0   0   in out1 outb1 lvlsh
X2 vdd2  vddd2 0   vab2 in out2 outb2 lvlsh
* largest driver load
Cout1  out1  0 150f
Coutb1 outb1 0 150f
Cout2  out2  0 150f
Coutb2 outb2 0 150f

* X3 and X4 as the VRST and DRST drivers of a row of over-lit pixels. When DRST opens the
* sixteen reset devices, photodiodes held near 0.4 V by the clamp pull VRST down while its
* driver is still switching; only the stress figures look at these two.
Vdd3  vdd3  0 pwl(0 0 {tpu} {vdd})
Vddd3 vddd3 0 pwl(0 0 {tpu} {vddd})
X3 vdd3  vddd3 0   vab2 in out3 outb3 lvlsh
X4 vdd3  vddd3 0   vab2 in out4 outb4 lvlsh
* as in the channel, the VRST driver's OUT and the DRST driver's OUTB drive nothing
Coutb3 outb3 0 150f
XMrst outb3 out4 pd 0 sg13_hv_nmos w=16u l=0.6u ng=16 m=1
Cpd pd 0 4p
Ipd pd 0 {16*i_over}
.ic v(pd)=0.4

.options method=gear reltol=1e-4
.save v(in) v(out1) v(outb1) v(out2) v(outb2) i(vdd1) i(vdd2) i(vddd1) i(vddd2)
.save v(vdd1) v(vdd2) v(vdd3) v(vddd1) v(vddd2) v(vddd3) v(vab2) v(out3) v(outb3) v(out4) v(outb4)
.save v(x1.inb) v(x1.gate_a) v(x1.gate_b) v(x1.stack_a) v(x1.stack_b) v(x1.limit) v(x1.na) v(x1.nb) v(x1.out_gate) v(x1.outb_gate)
.save v(x2.inb) v(x2.gate_a) v(x2.gate_b) v(x2.stack_a) v(x2.stack_b) v(x2.limit) v(x2.na) v(x2.nb) v(x2.out_gate) v(x2.outb_gate)
.save v(x3.inb) v(x3.gate_a) v(x3.gate_b) v(x3.stack_a) v(x3.stack_b) v(x3.limit) v(x3.na) v(x3.nb) v(x3.out_gate) v(x3.outb_gate)
.save v(x4.inb) v(x4.gate_a) v(x4.gate_b) v(x4.stack_a) v(x4.stack_b) v(x4.limit) v(x4.na) v(x4.nb) v(x4.out_gate) v(x4.outb_gate)
.tran 10p {tstop}

.csparam vdd = {vdd}
.csparam vddd = {vddd}
.csparam vab = {vab}

.control
set num_threads=1
run
let td0 = 40n
let t_end = 200n
let vin50 = vddd/2
let v50a = vdd/2
let v50b = (vdd + vab)/2

* defined start, IN low
let s_out1 = -1
let s_outb1 = -1
let s_out2 = -1
let s_outb2 = -1
meas tran s_out1 find v(out1) at=50n > /dev/null
meas tran s_outb1 find v(outb1) at=50n > /dev/null
meas tran s_out2 find v(out2) at=50n > /dev/null
meas tran s_outb2 find v(outb2) at=50n > /dev/null
if (s_out1 < -0.5) | (s_outb1 < -0.5) | (s_out2 < -0.5) | (s_outb2 < -0.5)
  echo "ERROR: lvlsh: a start-level measure failed"
  quit 2
end
if (s_out1 > 0.1*vdd) | (s_outb1 < 0.9*vdd) | (abs(s_out2 - vab) > 0.05) | (s_outb2 < 0.9*vdd)
  echo "ERROR: lvlsh did not start in its defined state (IN low -> OUT low)"
  quit 2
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
if vecmin(dall) <= 0
  echo "ERROR: lvlsh: an edge delay measure failed"
  print dall
  quit 2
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
if (vlo2 <= 0) | (ihi1 <= -1) | (ilo1 <= -1) | (ihi2 <= -1) | (ilo2 <= -1) | (vlob1 <= -1)
  echo "ERROR: lvlsh: a level or rest-current measure failed"
  quit 2
end
* full swing at rest
if (vhi1 < 0.99*vdd) | (vhi2 < 0.99*vdd) | (vlob1 > 0.01*vdd) | (abs(vlob2 - vab) > 0.01*vdd)
  echo "ERROR: lvlsh: an output does not swing VLO..VDD at rest"
  quit 2
end

* device stress over both edges, all four drivers
* Every net of a driver becomes a vector NET_x1 .. NET_x4. VSS, and VLO of X1, are node 0.
let zero = 0*time
let vlo_x1 = zero
foreach n 2 3 4
  let vlo_x{$n} = v(vab2)
end
let vdd_x4 = v(vdd3)
let vddd_x4 = v(vddd3)
foreach n 1 2 3
  let vdd_x{$n} = v(vdd{$n})
  let vddd_x{$n} = v(vddd{$n})
end
foreach n 1 2 3 4
  let vss_x{$n} = zero
  let in_x{$n} = v(in)
  let out_x{$n} = v(out{$n})
  let outb_x{$n} = v(outb{$n})
  foreach net inb gate_a gate_b stack_a stack_b limit na nb out_gate outb_gate
    let {$net}_x{$n} = v(x{$n}.{$net})
  end
end

* farthest excursion past a rail: lv nets against VSS and VDDD, hv nets against VSS and VDD
foreach net in inb gate_a gate_b stack_a stack_b limit
  let top_{$net} = vddd
end
foreach net na nb out_gate outb_gate out outb vlo
  let top_{$net} = vdd
end
let excursion = 0
foreach x x1 x2 x3 x4
  foreach net in inb gate_a gate_b stack_a stack_b limit na nb out_gate outb_gate out outb vlo
    let v_min = 1e9
    let v_max = 1e9
    meas tran v_min min {$net}_{$x} from=$&td0 to=$&t_end > /dev/null
    meas tran v_max max {$net}_{$x} from=$&td0 to=$&t_end > /dev/null
    if (v_min > 1e8) | (v_max > 1e8)
      echo "ERROR: lvlsh: no level of net $net in $x"
      quit 2
    end
    if -v_min > excursion
      let excursion = -v_min
    end
    let over = v_max - top_{$net}
    if over > excursion
      let excursion = over
    end
  end
end

* largest voltage between two terminals of one device: its highest terminal less its lowest
define hi2(a, b) (a + b + abs(a - b)) / 2
define lo2(a, b) (a + b - abs(a - b)) / 2
* drain gate source bulk, in the sheet's order (Minv, Mga, Mgb, Mlimit, latch, Mdrv, outputs)
set terminals = ( inb in vddd vddd  inb in vss vss
+ gate_a inb vddd vddd  gate_a gate_b vddd vddd  gate_a gate_b stack_a vss  stack_a inb limit vss
+ gate_b in vddd vddd  gate_b gate_a vddd vddd  gate_b gate_a stack_b vss  stack_b in limit vss
+ limit vddd vss vss
+ na nb vdd vdd  na gate_a vss vss  nb na vdd vdd  nb gate_b vss vss
+ out_gate nb vdd vdd  out_gate nb vss vss  outb_gate na vdd vdd  outb_gate na vss vss
+ out out_gate vdd vdd  out out_gate vlo vss  outb outb_gate vdd vdd  outb outb_gate vlo vss )
let vmax_dev = -1
let devices = 0
foreach x x1 x2 x3 x4
  let k = 1
  while k < $#terminals
    set t1 = "$&k"
    let k = k + 1
    set t2 = "$&k"
    let k = k + 1
    set t3 = "$&k"
    let k = k + 1
    set t4 = "$&k"
    let k = k + 1
    set n_d = $terminals[$t1]
    set n_g = $terminals[$t2]
    set n_s = $terminals[$t3]
    set n_b = $terminals[$t4]
    unlet across
    let across = hi2(hi2({$n_d}_{$x}, {$n_g}_{$x}), hi2({$n_s}_{$x}, {$n_b}_{$x})) - lo2(lo2({$n_d}_{$x}, {$n_g}_{$x}), lo2({$n_s}_{$x}, {$n_b}_{$x}))
    let v_dev = -1
    meas tran v_dev max across from=$&td0 to=$&t_end > /dev/null
    if v_dev < 0
      echo "ERROR: lvlsh: no voltage across the device with terminals $n_d $n_g $n_s $n_b in $x"
      quit 2
    end
    if v_dev > vmax_dev
      let vmax_dev = v_dev
    end
    let devices = devices + 1
  end
end
if devices <> 92
  echo "ERROR: lvlsh: the terminal list does not give 23 devices a driver"
  quit 2
end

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
echo "excursion_v = $&excursion"
echo "vmax_dev_v = $&vmax_dev"
.endc
.end
