* pd_start: the channel photodiodes PD0..15 start at VAB (an include)

* Photodiodes start reverse-biased at VAB. From 0 V the clamp would lift each one slowly through
* -3 n Vt (78 mV at 27 C), where the kit's dantenna steps by its soft-breakdown current in ngspice,
* and the run can stall there in the supply ramp. The flushed reset overwrites this start.
.ic v(pd0)={vab} v(pd1)={vab} v(pd2)={vab} v(pd3)={vab} v(pd4)={vab} v(pd5)={vab} v(pd6)={vab} v(pd7)={vab}
+ v(pd8)={vab} v(pd9)={vab} v(pd10)={vab} v(pd11)={vab} v(pd12)={vab} v(pd13)={vab} v(pd14)={vab} v(pd15)={vab}
