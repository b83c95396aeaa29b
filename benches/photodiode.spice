* photodiode: the light current of the pixel's photodiode (bench model)
* The junction is the pixel's own drawn Dpd, so the model carries the light alone and no junction
* is counted twice.
.subckt photodiode PD VSS iph=0
Iph PD VSS dc {iph}
.ends photodiode
