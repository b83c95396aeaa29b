power: supply power of the readout core during a read

* core, its bias and the read pixel on Vcore, so I_col is counted
Vdd vdd 0 {vdd}
Vcore vcore 0 {vdd}
Ib vcore ibias 10u

* dark-level pixel, as in the pm bench
Vcrst crst 0 pwl(0 {vdd} 200n {vdd} 202n 0)
xpd vdd vdd pdd vdd crst 0 vdd cold 0 pixel
Icold cold 0 5u
.ic v(xpd.hold)=1.0
* Rhl gives the later op a DC path (23 pA, 0.03 mV over the reset)
Rhl xpd.hold 0 100G

* read pixel: hold forced mid-span, follower into COL
xpr vcore vcore pdr vcore 0 0 vcore col 0 pixel
Vh xpr.hold 0 dc 2.0

* core at unity gain into 5 pF
xcore vcore 0 ibias col col out out core
CL out 0 5p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xpd.hold) v(col) v(vcore) i(vcore)
tran 0.5n 300n
let hd = v(xpd.hold)
let vdark = hd[length(hd) - 1]
echo "hold_dark_v = $&vdark"
let vset = vdark - 0.3
alter vh dc = $&vset
* a read, 2 us
tran 2n 2u
let vcol = v(col)
let vcol_end = vcol[length(vcol) - 1]
echo "col_mid_v = $&vcol_end"
let p_core_mw = -1e3 * v(vcore) * i(vcore)
* preset, so a failed measure leaves -1 (caught below), never an old value
let power_mw = -1
meas tran power_mw avg p_core_mw from=1u to=2u
if power_mw < 0
  echo "ERROR: power: the average of the core supply power was not measured"
  quit 2
end
.endc
.end
