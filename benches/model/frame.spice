model frame: dark and over-lit holds after one real frame, the span the pixel gives
.include benches/conditions.spice
.include benches/photodiode.spice
.include benches/frames.spice

Vdd vdd 0 pwl(0 0 20n {vdd})
Vddd vddd 0 pwl(0 0 20n {vddd})
Vab vab 0 pwl(0 0 20n {vab})

* drivers and line loads
.include benches/pixel_drivers.spice

* dark and over-lit pixels, unselected
Vrs rs 0 0
Vcol col 0 0
Xd vdd vrst pd_d drst crst smp rs col 0 pixel
Xpd_d pd_d 0 photodiode iph=0
Xo vdd vrst pd_o drst crst smp rs col 0 pixel
Xpd_o pd_o 0 photodiode iph={i_over}

.csparam t_end={t_frame_end}
.csparam t_stop={t_frame_end+10n}
* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA
.options method=gear reltol=1e-5 gmin=1e-15
.save v(xd.hold) v(xo.hold)
.control
set num_threads=1
tran 2n $&t_stop 0 5n uic
meas tran dark find v(xd.hold) at=$&t_end
meas tran over find v(xo.hold) at=$&t_end
echo "frame_dark_v = $&dark"
echo "frame_over_v = $&over"
.endc
.end
