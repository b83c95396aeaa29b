* channel ports only
.subckt channel VDD VDDD VSS VAB IBIAS VIDLE L_FLUSH L_DRST L_CRST L_SMP L_RSEL0 L_RSEL1
+ L_CSEL PD0 PD1 OUT
.ends
