rc_noise: a resistor's noise on a capacitor, which integrates to kT/C
V1 in 0 dc 0 ac 1
R1 in out 100k
C1 out 0 1p
.options temp=27
.control
noise v(out) v1 dec 20 1 10g 1
setplot noise1
set filetype=ascii
write rc_noise.raw all
.endc
.end
