span: the pixel's hold span where its photodiode reaches the clamp, and its over-light minimum
.include benches/conditions.spice
.include benches/photodiode.spice
.include spice/column.spice
.include benches/frames.spice

* light ladder, 9 % steps from 0.65 x i_bot; over-light at 20 uA
.param i_sat=20u
.param k_step=1.09
.csparam k_step={k_step}
.csparam t_f1={t_f1}
.csparam t_end_int={t_f2+240n}
.csparam t_hold={t_frame_end}
.csparam t_stop={t_frame_end+100n}

* supplies ramped from 0 V
Vdd vdd 0 pwl(0 0 20n {vdd})
Vddd vddd 0 pwl(0 0 20n {vddd})
Vab vab 0 pwl(0 0 20n {vab})

* drivers and line loads
.include benches/pixel_drivers.spice

* sixteen pixels unselected, COL at 0 V as during a frame
Vrs rs 0 0
Vcol col 0 0
Xcol vdd vrst 0 drst crst smp rs rs rs rs rs rs rs rs rs rs rs rs rs rs rs rs
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 col column
Xpd0 pd0 0 photodiode iph=0
Xpd1 pd1 0 photodiode iph={0.65*i_bot}
Xpd2 pd2 0 photodiode iph={0.65*i_bot*k_step}
Xpd3 pd3 0 photodiode iph={0.65*i_bot*k_step**2}
Xpd4 pd4 0 photodiode iph={0.65*i_bot*k_step**3}
Xpd5 pd5 0 photodiode iph={0.65*i_bot*k_step**4}
Xpd6 pd6 0 photodiode iph={0.65*i_bot*k_step**5}
Xpd7 pd7 0 photodiode iph={0.65*i_bot*k_step**6}
Xpd8 pd8 0 photodiode iph={0.65*i_bot*k_step**7}
Xpd9 pd9 0 photodiode iph={0.65*i_bot*k_step**8}
Xpd10 pd10 0 photodiode iph={0.65*i_bot*k_step**9}
Xpd11 pd11 0 photodiode iph={0.65*i_bot*k_step**10}
Xpd12 pd12 0 photodiode iph={0.65*i_bot*k_step**11}
Xpd13 pd13 0 photodiode iph={0.65*i_bot*k_step**12}
Xpd14 pd14 0 photodiode iph={0.65*i_bot*k_step**13}
* The over-light pixel is lit once the power-up flush holds its PD, well before the first frame.
* Lit from the start, its PD crossed the dantenna's breakdown step at 20 uA while the supplies
* ramped, and the run stopped there at ss_hot.
Xpd15 pd15 0 photodiode iph=0
Ilight15 pd15 0 pwl(0 0 200n 0 201n {i_sat})
.include benches/pd_start.spice

* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA
.options method=gear reltol=1e-5 gmin=1e-15
.save v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
+ v(xcol.xpix0.hold) v(xcol.xpix1.hold) v(xcol.xpix2.hold) v(xcol.xpix3.hold) v(xcol.xpix4.hold)
+ v(xcol.xpix5.hold) v(xcol.xpix6.hold) v(xcol.xpix7.hold) v(xcol.xpix8.hold) v(xcol.xpix9.hold)
+ v(xcol.xpix10.hold) v(xcol.xpix11.hold) v(xcol.xpix12.hold) v(xcol.xpix13.hold) v(xcol.xpix14.hold)
+ v(xcol.xpix15.hold)
.control
set num_threads=1
tran 2n $&t_stop 0 5n uic
write span.raw
echo "$&k_step" > k_step.txt
echo "$&t_f1 $&t_end_int" > t_end_int.txt
echo "$&t_hold" > t_hold.txt
.endc
.end
