* column: 16 pixels on one column line (hand-written level above the pixel)
.subckt column VDD VRST VSS DRST CRST SMP RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 COL
* one instance a pixel, never m=16, so each draws its own mismatch
Xpix0 VDD VRST PD0 DRST CRST SMP RSEL0 COL VSS pixel
Xpix1 VDD VRST PD1 DRST CRST SMP RSEL1 COL VSS pixel
Xpix2 VDD VRST PD2 DRST CRST SMP RSEL2 COL VSS pixel
Xpix3 VDD VRST PD3 DRST CRST SMP RSEL3 COL VSS pixel
Xpix4 VDD VRST PD4 DRST CRST SMP RSEL4 COL VSS pixel
Xpix5 VDD VRST PD5 DRST CRST SMP RSEL5 COL VSS pixel
Xpix6 VDD VRST PD6 DRST CRST SMP RSEL6 COL VSS pixel
Xpix7 VDD VRST PD7 DRST CRST SMP RSEL7 COL VSS pixel
Xpix8 VDD VRST PD8 DRST CRST SMP RSEL8 COL VSS pixel
Xpix9 VDD VRST PD9 DRST CRST SMP RSEL9 COL VSS pixel
Xpix10 VDD VRST PD10 DRST CRST SMP RSEL10 COL VSS pixel
Xpix11 VDD VRST PD11 DRST CRST SMP RSEL11 COL VSS pixel
Xpix12 VDD VRST PD12 DRST CRST SMP RSEL12 COL VSS pixel
Xpix13 VDD VRST PD13 DRST CRST SMP RSEL13 COL VSS pixel
Xpix14 VDD VRST PD14 DRST CRST SMP RSEL14 COL VSS pixel
Xpix15 VDD VRST PD15 DRST CRST SMP RSEL15 COL VSS pixel
.ends column
