powerup: the level shifter's outputs while VDD comes up ahead of VDDD, every input low
.include benches/conditions.spice

* VDD over 1 us, VDDD from 0.5 to 1.5 us, the worst order that the datasheet's supply order excludes
Vdd  vdd  0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 0.5u 0 1.5u {vddd})
Vvab vab  0 pwl(0 0 1u {vab})

* IN low throughout, through a real logic source
Vin in 0 0

*  VDD VDDD VSS VLO IN OUT OUTB
X1 vdd vddd 0 0   in out1 outb1 lvlsh
X2 vdd vddd 0 vab in out2 outb2 lvlsh
Cout1  out1  0 150f
Coutb1 outb1 0 150f
Cout2  out2  0 150f
Coutb2 outb2 0 150f

.options method=gear reltol=1e-4
.save v(vdd) v(vddd) v(out1) v(outb1) v(out2) v(outb2)
.tran 1n 3u

.control
set num_threads=1
run
* while VDDD is not up: the highest a line goes that must stay low, and the lowest of one
* that must stay high
meas tran out_vss_max max v(out1) from=0 to=1.5u
meas tran out_vab_max max v(out2) from=0 to=1.5u
meas tran outb_vss_min min v(outb1) from=1u to=1.5u
* settled once both supplies are up
meas tran out_vss_end find v(out1) at=3u
meas tran out_vab_end find v(out2) at=3u
meas tran outb_vss_end find v(outb1) at=3u
echo "out_vss_max_v = $&out_vss_max"
echo "out_vab_max_v = $&out_vab_max"
echo "outb_vss_min_v = $&outb_vss_min"
echo "out_vss_end_v = $&out_vss_end"
echo "out_vab_end_v = $&out_vab_end"
echo "outb_vss_end_v = $&outb_vss_end"
.endc
.end
