pm: phase margin of the readout core into 5 pF at unity gain

Vdd vdd 0 {vdd}
Ib vdd ibias 10u

* dark-level pixel: soft reset, then CRST low
* its follower reads into its own 5 uA sink, so no node of it floats
Vcrst crst 0 pwl(0 {vdd} 200n {vdd} 202n 0)
xpd vdd vdd pdd vdd crst 0 vdd cold 0 pixel
Icold cold 0 5u
* hold starts below any span bottom, as after an over-lit frame
.ic v(xpd.hold)=1.0
* Rhl gives the later op a DC path, without which it falls back on a transient op (23 pA, 0.03 mV)
Rhl xpd.hold 0 100G

* read pixel, hold forced, follower into COL
xpr vdd vdd pdr vdd 0 0 vdd col 0 pixel
Vh xpr.hold 0 dc 2.0

* core into 5 pF, loop broken at INN
xcore vdd 0 ibias col col inn out core
CL out 0 5p
Lbrk out inn 1T
Cbrk inn ac_in 1T
Vac ac_in 0 dc 0 ac 1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xpd.hold) v(col) v(out) v(inn)
tran 0.5n 300n
let hd = v(xpd.hold)
let vdark = hd[length(hd) - 1]
echo "hold_dark_v = $&vdark"
* figures carried between plots as control variables (a vector lives in one plot only)
set vdark = $&vdark
set pm_worst = 1000
set ugf_worst = 0
set a0_worst = 1000
* span top, middle and bottom
foreach dv 0 0.3 0.6
  set lv = top
  if $dv > 0.1
    set lv = mid
  end
  if $dv > 0.4
    set lv = bot
  end
  let vset = $vdark - $dv
  alter vh dc = $&vset
  op
  let vcol = v(col)
  echo "col_{$lv}_v = $&vcol"
  ac dec 50 10 1e9
  let tl = -v(out) / v(inn)
  let tl_db = db(tl)
  let tl_ph = 180 / pi * cph(tl)
  write pm_{$lv}.raw tl_db tl_ph
  let ph0 = tl_ph[0]
  if abs(ph0) > 5
    echo "ERROR: pm: loop gain at 10 Hz has phase $&ph0 deg, not ~0: loop sign wrong"
    quit 2
  end
* first falling unity crossing in log f, without .meas so nothing stale or extra prints
  let n = length(tl_db)
  let k = 1
  let iu = -1
  while k < n
    if tl_db[k] <= 0
      if tl_db[k - 1] > 0
        let iu = k
        break
      end
    end
    let k = k + 1
  end
  if iu < 0
    echo "ERROR: pm: no unity crossing of the loop gain at the $lv level"
    quit 2
  end
  let ka = iu - 1
  let fr = real(frequency)
  let x = tl_db[ka] / (tl_db[ka] - tl_db[iu])
  let ugf = 10^(log10(fr[ka]) + x * (log10(fr[iu]) - log10(fr[ka])))
  let phu = tl_ph[ka] + x * (tl_ph[iu] - tl_ph[ka])
  let pm_lv = 180 + phu
  let a0 = tl_db[0]
  echo "pm_{$lv}_deg = $&pm_lv"
  if pm_lv < $pm_worst
    set pm_worst = $&pm_lv
    let ugf_mhz = ugf / 1e6
    set ugf_worst = $&ugf_mhz
  end
  if a0 < $a0_worst
    set a0_worst = $&a0
  end
end
echo "pm_deg = $pm_worst"
echo "ugf_mhz = $ugf_worst"
echo "a0_db = $a0_worst"
.endc
.end
