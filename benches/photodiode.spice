* photodiode: bench model of the pixel's n+/p-substrate photodiode (not a cell: benches only).
* Ports: PD (cathode, the pixel's PD node), VSS (anode, substrate).
* Junction diode with junction capacitance plus a photocurrent from PD to VSS. CJO 285 fF with
* VJ 0.7 V and M 0.4 gives about 200 fF at 1 V reverse (architecture: C_pd = 200 fF at 1 V).
* IS 1e-17 A lets an over-lit PD forward-bias (about -0.55 V at 1 uA, 27 C) when nothing clamps it,
* so the anti-blooming clamp (DRST off level VAB) is really tested.
* Parameters: iph, the photocurrent (A); cj0, the zero-bias junction capacitance (F).
.subckt photodiode PD VSS iph=0 cj0=285f
Dj VSS PD dpd_j
Iph PD VSS dc {iph}
.model dpd_j D (IS=1e-17 N=1.0 CJO={cj0} VJ=0.7 M=0.4 EG=1.11 XTI=3)
.ends photodiode
