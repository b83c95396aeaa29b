* photodiode: bench model of the pixel's n+/p-substrate photodiode
.subckt photodiode PD VSS iph=0 cj0=285f
Dj VSS PD dpd_j
Iph PD VSS dc {iph}
* CJO 285 fF gives ~200 fF at 1 V reverse. IS 1e-17 A lets an unclamped over-lit PD
* forward-bias, so the anti-blooming clamp is really tested.
.model dpd_j D (IS=1e-17 N=1.0 CJO={cj0} VJ=0.7 M=0.4 EG=1.11 XTI=3)
.ends photodiode
