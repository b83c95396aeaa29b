droop: hold-node droop of one pixel over 100 us (row droop: <= 2 mV at ss_hot and ff_hot, pixel bench)
* How: two pixels, each on its bench photodiode; gates driven directly at VDD / 0 (DRST off at VAB).
*  A, hold at the top, PD over-lit: DRST, CRST and SMP on together until t_off (a preset, not a frame:
*    PD and hold sit at the reset level), then all off and PD lit at i_over (10 x the span-bottom
*    photocurrent) for 100 us: PD falls to the anti-blooming clamp while hold must keep its level
*    through the off Msmp (design review R3, R4). pd_min_v is PD's lowest level (the clamp).
*  B, hold at the bottom, PD at reset: flush (DRST, CRST), PD integrates i_bot for t_int, CRST, SMP
*    (hold lands near the span bottom), then DRST stays on for 100 us, holding PD at reset: Msmp now
*    blocks the other way.
* droop_mv = the larger |hold(t0 + 100 us) - hold(t0)| of A and B, with t0 = t_off + 160 ns.
* COL is held at 0 V, as the column source leaves it between reads; RSEL is off.
.include benches/conditions.spice
.include benches/photodiode.spice
.param t_off={400n+t_int+440n}
.param t0={t_off+160n}
.param t1={t0+100u}
.param tstop={t1+100n}
.csparam t0={t0}
.csparam t1={t1}
.csparam tstop={tstop}
Vdd vdd 0 {vdd}
Vrst vrst 0 {vdd}
Vab vab 0 {vab}
Vcol col 0 0
Vrs rsel 0 0
* pixel A
Vdrst_a drst_a 0 pwl(0 {vdd} {t_off} {vdd} {t_off+2n} {vab})
Vcrst_a crst_a 0 pwl(0 {vdd} {t_off} {vdd} {t_off+2n} 0)
Vsmp_a smp_a 0 pwl(0 {vdd} {t_off} {vdd} {t_off+2n} 0)
Xa vdd vrst pd_a drst_a crst_a smp_a rsel col 0 pixel
Xpd_a pd_a 0 photodiode iph={i_over}
* pixel B: flush 0-400 ns, integration, CRST 200 ns, 40 ns gap, SMP 200 ns, then DRST on
.param tb_c={400n+t_int}
Vdrst_b drst_b 0 pwl(0 {vdd} 400n {vdd} 402n {vab} {tb_c+440n} {vab} {tb_c+442n} {vdd})
Vcrst_b crst_b 0 pwl(0 {vdd} 400n {vdd} 402n 0 {tb_c} 0 {tb_c+2n} {vdd} {tb_c+200n} {vdd} {tb_c+202n} 0)
Vsmp_b smp_b 0 pwl(0 0 {tb_c+240n} 0 {tb_c+242n} {vdd} {tb_c+440n} {vdd} {tb_c+442n} 0)
Xb vdd vrst pd_b drst_b crst_b smp_b rsel col 0 pixel
Xpd_b pd_b 0 photodiode iph={i_bot}
* gmin 1e-15: ngspice's default 1e-12 S across each device junction on the floating hold node
* drains it at several pA (about 4 mV in 100 us at ff_hot), a simulator artefact larger than the
* kit's own junction and subthreshold leakage (tens of fA). reltol 1e-5: 1e-4 mis-integrates it.
.options method=gear reltol=1e-5 gmin=1e-15 itl1=1000 itl6=1000
.save v(xa.hold) v(pd_a) v(xb.hold) v(pd_b)
.control
set num_threads=1
tran 2n $&tstop 0 20n
meas tran ha0 find v(xa.hold) at=$&t0 > /dev/null
meas tran ha1 find v(xa.hold) at=$&t1 > /dev/null
meas tran hb0 find v(xb.hold) at=$&t0 > /dev/null
meas tran hb1 find v(xb.hold) at=$&t1 > /dev/null
meas tran pdmin min v(pd_a) from=$&t0 to=$&t1 > /dev/null
let da_mv = 1000*abs(ha1 - ha0)
let db_mv = 1000*abs(hb1 - hb0)
let droop = da_mv
if db_mv > da_mv
  let droop = db_mv
end
echo "hold_top_v = $&ha0"
echo "hold_bottom_v = $&hb0"
echo "droop_top_mv = $&da_mv"
echo "droop_bottom_mv = $&db_mv"
echo "droop_mv = $&droop"
echo "pd_min_v = $&pdmin"
.endc
.end
