power: supply power of the readout core (amp + colsrc + bias) during a read (row power, <= 3 mW at tt)
* How: the core biased as in a read: a pixel (xschem/pixel.sch) with its hold forced mid-span (0.3 V
* below the dark level, which a second pixel's soft reset gives, as in the pm bench) reads into COL
* (the core's column sink); INP = COL, INN = OUT (unity gain), 5 pF on OUT. IBIAS = 10 uA, a current
* source from the core's own supply into IBIAS. The core, that source and the read pixel hang on
* Vcore, so I_col (which flows from VDD through the read pixel's follower) is counted; the
* dark-level pixel, which only sets the level, hangs on Vdd.
* Transient (never a bare operating point): 2 us, power = VDD x mean(I(Vcore)) over 1-2 us.
* Prints power_mw (by its .meas), and the dark level and COL level it ran at.

Vdd vdd 0 {vdd}
Vcore vcore 0 {vdd}
Ib vcore ibias 10u

* dark-level pixel: soft reset, CRST low at 200 ns; its follower reads into its own sink
Vcrst crst 0 pwl(0 {vdd} 200n {vdd} 202n 0)
xpd vdd vdd pdd vdd crst 0 vdd cold 0 pixel
Icold cold 0 5u
.ic v(xpd.hold)=1.0
* a DC path for the later operating point (23 pA, 0.03 mV over the 300 ns reset)
Rhl xpd.hold 0 100G

* read pixel: hold forced mid-span, follower into COL
xpr vcore vcore pdr vcore 0 0 vcore col 0 pixel
Vh xpr.hold 0 dc 2.0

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
