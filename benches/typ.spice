typ: the whole channel at typical through the sequencer
.include benches/conditions.spice
.include benches/photodiode.spice
.include spice/column.spice
.include spice/channel.spice
.include spice/sequencer.spice
.include benches/typ_host.spice
.include benches/channel_fixture.spice
* sequencer on the channel's logic inputs
Xseq clk rst_n frame rd a0 a1 a2 a3 offset m0 m1 n0 n1 n2 n3 l_drst l_crst l_smp
+ l_rsel0 l_rsel1 l_rsel2 l_rsel3 l_rsel4 l_rsel5 l_rsel6 l_rsel7
+ l_rsel8 l_rsel9 l_rsel10 l_rsel11 l_rsel12 l_rsel13 l_rsel14 l_rsel15
+ l_csel ready valid l_flush sequencer
* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA
.options method=gear reltol=1e-5 gmin=1e-15
.save v(out) v(valid) v(ready) v(l_csel) v(l_smp)
+ v(xch.xcol.xpix0_hold) v(xch.xcol.xpix1_hold) v(xch.xcol.xpix2_hold) v(xch.xcol.xpix3_hold)
+ v(xch.xcol.xpix4_hold) v(xch.xcol.xpix5_hold) v(xch.xcol.xpix6_hold) v(xch.xcol.xpix7_hold)
+ v(xch.xcol.xpix8_hold) v(xch.xcol.xpix9_hold) v(xch.xcol.xpix10_hold) v(xch.xcol.xpix11_hold)
+ v(xch.xcol.xpix12_hold) v(xch.xcol.xpix13_hold) v(xch.xcol.xpix14_hold) v(xch.xcol.xpix15_hold)
.control
set num_threads=1
tran 1n $&t_stop 0 5n uic
write typ.raw v(out) v(valid) v(ready) v(l_csel) v(l_smp)
+ v(xch.xcol.xpix0_hold) v(xch.xcol.xpix1_hold) v(xch.xcol.xpix2_hold) v(xch.xcol.xpix3_hold)
+ v(xch.xcol.xpix4_hold) v(xch.xcol.xpix5_hold) v(xch.xcol.xpix6_hold) v(xch.xcol.xpix7_hold)
+ v(xch.xcol.xpix8_hold) v(xch.xcol.xpix9_hold) v(xch.xcol.xpix10_hold) v(xch.xcol.xpix11_hold)
+ v(xch.xcol.xpix12_hold) v(xch.xcol.xpix13_hold) v(xch.xcol.xpix14_hold) v(xch.xcol.xpix15_hold)
.endc
.end
