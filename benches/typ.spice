typ: the whole channel at typical, run by the sequencer through d_cosim (own rows typ_reads, typ_span, typ_holds)
* How: rtl/sequencer.sv runs in Icarus inside ngspice (spice/sequencer.spice, d_cosim) and drives
* the channel's L_* inputs; the host (benches/typ_host.spice, from lavra/host.py) resets it, asks
* a priming frame, then after t_int the sampling frame, then reads rows 5, 2, 5, 5, 5 (row 5
* asked during the sampling frame and row 2 during row 5's read: both wait in the sequencer's
* pending slot) and then every other row once. 15 rows sit at in-span levels ~43 mV apart, row 9
* is over-lit. The host samples OUT while the sequencer's valid is high.
* post (lavra.post typ): each hold after the sampling frame is checked against its photocurrent
* (in-span holds fall with the photocurrent, neighbours at least 40 mV apart: design review R1, a
* sample of an un-reset photodiode lands at one level whatever the light); the chain's gain and
* offset are fitted over the in-span rows' reads; each read must lie within 5 mV of
* gain x hold + offset of the row it asked for and nearer it than any other row's (R2: a
* misplaced bit reads the wrong row); the over-lit row must read below every in-span row.
* Prints wrong_reads, hold_errors, hold_span_v (dark minus over-lit hold), gain, and each read.
* Needs `make rtl` (build/rtl/sequencer.vvp) first.
.include benches/conditions.spice
.include benches/photodiode.spice
.include spice/column.spice
.include spice/channel.spice
.include spice/sequencer.spice
.include benches/typ_host.spice
.include benches/channel_fixture.spice
Xseq clk rst_n frame rd a0 a1 a2 a3 l_drst l_crst l_smp
+ l_rsel0 l_rsel1 l_rsel2 l_rsel3 l_rsel4 l_rsel5 l_rsel6 l_rsel7
+ l_rsel8 l_rsel9 l_rsel10 l_rsel11 l_rsel12 l_rsel13 l_rsel14 l_rsel15
+ l_csel ready valid l_flush sequencer
* gmin 1e-15: see the droop bench (the default is a simulator leak on the floating hold nodes)
.options method=gear reltol=1e-5 gmin=1e-15
.save v(out) v(valid) v(ready) v(l_csel) v(l_smp)
+ v(xch.xcol.xpix0.hold) v(xch.xcol.xpix1.hold) v(xch.xcol.xpix2.hold) v(xch.xcol.xpix3.hold)
+ v(xch.xcol.xpix4.hold) v(xch.xcol.xpix5.hold) v(xch.xcol.xpix6.hold) v(xch.xcol.xpix7.hold)
+ v(xch.xcol.xpix8.hold) v(xch.xcol.xpix9.hold) v(xch.xcol.xpix10.hold) v(xch.xcol.xpix11.hold)
+ v(xch.xcol.xpix12.hold) v(xch.xcol.xpix13.hold) v(xch.xcol.xpix14.hold) v(xch.xcol.xpix15.hold)
.control
set num_threads=1
tran 1n $&t_stop 0 5n uic
write typ.raw v(out) v(valid) v(ready) v(l_csel) v(l_smp)
+ v(xch.xcol.xpix0.hold) v(xch.xcol.xpix1.hold) v(xch.xcol.xpix2.hold) v(xch.xcol.xpix3.hold)
+ v(xch.xcol.xpix4.hold) v(xch.xcol.xpix5.hold) v(xch.xcol.xpix6.hold) v(xch.xcol.xpix7.hold)
+ v(xch.xcol.xpix8.hold) v(xch.xcol.xpix9.hold) v(xch.xcol.xpix10.hold) v(xch.xcol.xpix11.hold)
+ v(xch.xcol.xpix12.hold) v(xch.xcol.xpix13.hold) v(xch.xcol.xpix14.hold) v(xch.xcol.xpix15.hold)
.endc
.end
