* channel: the whole lavra-scan readout channel (hand-written top level)
.subckt channel VDD VDDD VSS VAB IBIAS VIDLE L_FLUSH L_DRST L_CRST L_SMP L_RSEL0 L_RSEL1 L_RSEL2 L_RSEL3 L_RSEL4 L_RSEL5 L_RSEL6 L_RSEL7 L_RSEL8 L_RSEL9 L_RSEL10 L_RSEL11 L_RSEL12 L_RSEL13 L_RSEL14 L_RSEL15 L_CSEL PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 OUT
* level shifters
* VRST from OUTB: VDD, pulled to VAB while L_FLUSH is high (flushed reset)
Xdrv_vrst VDD VDDD VSS VAB L_FLUSH vrst_b vrst lvlsh
Xdrv_drst VDD VDDD VSS VAB L_DRST drst drst_b lvlsh
Xdrv_crst VDD VDDD VSS VSS L_CRST crst crst_b lvlsh
Xdrv_smp  VDD VDDD VSS VSS L_SMP smp smp_b lvlsh
Xdrv_csel VDD VDDD VSS VSS L_CSEL csel csel_b lvlsh
Xdrv_rsel0 VDD VDDD VSS VSS L_RSEL0 rsel0 rsel0_b lvlsh
Xdrv_rsel1 VDD VDDD VSS VSS L_RSEL1 rsel1 rsel1_b lvlsh
Xdrv_rsel2 VDD VDDD VSS VSS L_RSEL2 rsel2 rsel2_b lvlsh
Xdrv_rsel3 VDD VDDD VSS VSS L_RSEL3 rsel3 rsel3_b lvlsh
Xdrv_rsel4 VDD VDDD VSS VSS L_RSEL4 rsel4 rsel4_b lvlsh
Xdrv_rsel5 VDD VDDD VSS VSS L_RSEL5 rsel5 rsel5_b lvlsh
Xdrv_rsel6 VDD VDDD VSS VSS L_RSEL6 rsel6 rsel6_b lvlsh
Xdrv_rsel7 VDD VDDD VSS VSS L_RSEL7 rsel7 rsel7_b lvlsh
Xdrv_rsel8 VDD VDDD VSS VSS L_RSEL8 rsel8 rsel8_b lvlsh
Xdrv_rsel9 VDD VDDD VSS VSS L_RSEL9 rsel9 rsel9_b lvlsh
Xdrv_rsel10 VDD VDDD VSS VSS L_RSEL10 rsel10 rsel10_b lvlsh
Xdrv_rsel11 VDD VDDD VSS VSS L_RSEL11 rsel11 rsel11_b lvlsh
Xdrv_rsel12 VDD VDDD VSS VSS L_RSEL12 rsel12 rsel12_b lvlsh
Xdrv_rsel13 VDD VDDD VSS VSS L_RSEL13 rsel13 rsel13_b lvlsh
Xdrv_rsel14 VDD VDDD VSS VSS L_RSEL14 rsel14 rsel14_b lvlsh
Xdrv_rsel15 VDD VDDD VSS VSS L_RSEL15 rsel15 rsel15_b lvlsh
* the column
Xcol VDD vrst VSS drst crst smp rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 col column
* column select and 15 idle ones on BUS
Xsel VDD VSS csel csel_b col bus colsel
Xidle1 VDD VSS VSS VDD VIDLE bus colsel
Xidle2 VDD VSS VSS VDD VIDLE bus colsel
Xidle3 VDD VSS VSS VDD VIDLE bus colsel
Xidle4 VDD VSS VSS VDD VIDLE bus colsel
Xidle5 VDD VSS VSS VDD VIDLE bus colsel
Xidle6 VDD VSS VSS VDD VIDLE bus colsel
Xidle7 VDD VSS VSS VDD VIDLE bus colsel
Xidle8 VDD VSS VSS VDD VIDLE bus colsel
Xidle9 VDD VSS VSS VDD VIDLE bus colsel
Xidle10 VDD VSS VSS VDD VIDLE bus colsel
Xidle11 VDD VSS VSS VDD VIDLE bus colsel
Xidle12 VDD VSS VSS VDD VIDLE bus colsel
Xidle13 VDD VSS VSS VDD VIDLE bus colsel
Xidle14 VDD VSS VSS VDD VIDLE bus colsel
Xidle15 VDD VSS VSS VDD VIDLE bus colsel
* the bus is each column select's own drawn Metal3 segment, so sixteen selects make it
* core: column sink on col, unity-gain buffer from bus
Xcore VDD VSS IBIAS col bus OUT OUT core
* column clamp, active while the column is selected and through the hold reset
Xclamp VDD VSS csel crst col colclamp
.ends channel
