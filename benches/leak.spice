leak: hold-node leakage through the pixel's own devices
.include benches/conditions.spice

Vdd vdd 0 {vdd}
Vab vab 0 {vab}
Vzero zero 0 0

* top: hold near dark, PD at the clamp
Vh_top hold_t 0 {vdd-0.9}
Vpd_top pd_t 0 0.4
Xt vdd vdd pd_t vab zero zero zero zero 0 pixel
Vf_top xt.hold hold_t 0

* bottom: hold 0.6 V lower, PD at reset
Vh_bot hold_b 0 {vdd-1.5}
Vpd_bot pd_b 0 {vdd-0.9}
Xb vdd vdd pd_b vab zero zero zero zero 0 pixel
Vf_bot xb.hold hold_b 0

* gmin 1e-15 because the default 1e-12 S on each junction would read as pA of leakage
.options gmin=1e-15 reltol=1e-6
.control
set num_threads=1
op
let i_top = 1e15*abs(i(vf_top))
let i_bot = 1e15*abs(i(vf_bot))
let i_max = i_top
if i_bot > i_top
  let i_max = i_bot
end
echo "leak_top_fa = $&i_top"
echo "leak_bottom_fa = $&i_bot"
echo "leak_fa = $&i_max"
.endc
.end
