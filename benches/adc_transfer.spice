adc_transfer: sixteen column comparators on one ramp, one 12-bit conversion of sixteen pixel levels
.include benches/conditions.spice

* A frame from the operating point samples each column's reference row and one dark pixel, while
* each column's pixel has its hold forced to the dark pixel's hold less its level. The force lets
* go, a 10-bit conversion primes C1, x and the ramp, and the 12-bit conversion that the post reads
* follows. Every gate is an ideal PWL at VDD level (VAB for the low DRST and VRST), because the
* level shifters are not in this bench.
.param tclk = 4n
.param tedge = 2n
.param t_release = {t_f1 + 900n}

* conversion steps from CONV rising, in the sequencer's order
.param d_ref = -5n
.param d_rst = 10n
.param d_az = 100n
.param d_az_off = {d_az + 480n}
.param d_step = {d_az_off + 5n}
.param d_sel = {d_az_off + 10n}
.param d_go = {d_rst + 800n}
.param d_count = {d_rst + 950n}
.param c1 = {t_f1 + 920n}
.param e1 = {c1 + d_count + 1024*tclk}
.param c2 = {e1 + 100n}
.param t_count = {c2 + d_count}
.param t_end = {t_count + 4096*tclk}

* hold levels below the dark pixel's: fifteen over 0.65 V, and one beyond the window at every corner
.param dv = {0.65/14}
.param beyond = 0.9

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vab vab 0 {vab}

* frame: DRST and CRST high from the start, SMP, then the end-of-frame DRST with its flush
Vvrst vrst 0 pwl(0 {vab} 160n {vab} {160n+tedge} {vdd}
+ {t_f1} {vdd} {t_f1+tedge} {vab} {t_f1+80n} {vab} {t_f1+80n+tedge} {vdd}
+ {t_f1+480n} {vdd} {t_f1+480n+tedge} {vab} {t_f1+640n} {vab} {t_f1+640n+tedge} {vdd})
Vdrst drst 0 pwl(0 {vdd} 400n {vdd} {400n+tedge} {vab}
+ {t_f1+480n} {vab} {t_f1+480n+tedge} {vdd} {t_f1+880n} {vdd} {t_f1+880n+tedge} {vab})
Vcrst crst 0 pwl(0 {vdd} 400n {vdd} {400n+tedge} 0
+ {t_f1} 0 {t_f1+tedge} {vdd} {t_f1+200n} {vdd} {t_f1+200n+tedge} 0)
Vsmp smp 0 pwl(0 0 {t_f1+240n} 0 {t_f1+240n+tedge} {vdd} {t_f1+440n} {vdd} {t_f1+440n+tedge} 0)
Vforce force 0 pwl(0 1 {t_release} 1 {t_release+1n} 0)
.model sw_ideal sw vt=0.5 vh=0.1 ron=1 roff=1e16

* two conversions; CONV and AZ start closed, so the operating point defines C1 and x. The 10-bit
* one leaves C1 and x as a conversion does. Straight from the operating point C1 holds COL's 0 V,
* and the sixteen AZ switches pull RAMP down by about 0.4 V as they close.
Vrsel_ref rsel_ref 0 pwl(0 0 {c1+d_ref} 0 {c1+d_ref+tedge} {vdd} {c1+d_sel} {vdd} {c1+d_sel+tedge} 0
+ {c2+d_ref} 0 {c2+d_ref+tedge} {vdd} {c2+d_sel} {vdd} {c2+d_sel+tedge} 0)
Vrsel_pix rsel_pix 0 pwl(0 0 {c1+d_sel} 0 {c1+d_sel+tedge} {vdd} {e1+30n} {vdd} {e1+30n+tedge} 0
+ {c2+d_sel} 0 {c2+d_sel+tedge} {vdd})
Vconv conv 0 pwl(0 {vdd} 100n {vdd} {100n+tedge} 0 {c1} 0 {c1+tedge} {vdd}
+ {e1+20n} {vdd} {e1+20n+tedge} 0 {c2} 0 {c2+tedge} {vdd})
Vaz az 0 pwl(0 {vdd} 100n {vdd} {100n+tedge} 0
+ {c1+d_az} 0 {c1+d_az+tedge} {vdd} {c1+d_az_off} {vdd} {c1+d_az_off+tedge} 0
+ {c2+d_az} 0 {c2+d_az+tedge} {vdd} {c2+d_az_off} {vdd} {c2+d_az_off+tedge} 0)
Vrst rst 0 pwl(0 {vdd} 100n {vdd} {100n+tedge} 0
+ {c1+d_rst} 0 {c1+d_rst+tedge} {vdd} {c1+d_go} {vdd} {c1+d_go+tedge} 0
+ {c2+d_rst} 0 {c2+d_rst+tedge} {vdd} {c2+d_go} {vdd} {c2+d_go+tedge} 0)
Vstep step 0 pwl(0 0 {c1+d_step} 0 {c1+d_step+tedge} {vdd}
+ {c2+d_rst} {vdd} {c2+d_rst+tedge} 0 {c2+d_step} 0 {c2+d_step+tedge} {vdd})
Vfast fast 0 pwl(0 {vdd} {c2+d_rst} {vdd} {c2+d_rst+tedge} 0)
* marks the 12-bit count for the post
Vcount count 0 pwl(0 0 {t_count} 0 {t_count+1n} 1 {t_end} 1 {t_end+1n} 0)

* the shared ramp, on its own supply. Its load is the sixteen comparators' C2, in series with C1
* during the count (about 1 pF each), and 3 pF of wire, the 20 pF it is designed for. While AZ is
* closed, M1 holds x, so each C2 loads RAMP with its whole 2 pF.
Vdd_ramp vdd_ramp 0 {vdd}
Vbias vbias 0 {vdd}
Iramp vbias iramp 1u
xramp vdd_ramp 0 iramp rst step fast ramp ramp
Cwire ramp 0 3p

* the column sinks, 5 uA each from one bias diode as in the core
Ibias vdd nbias {ibias}
XMb nbias nbias 0 0 sg13_hv_nmos w=20u l=2u ng=2 m=1

* the dark level: a pixel sampled in the frame and never selected, one of column 0's idle pixels
Xdark vdd vrst pd_dark drst crst smp 0 col0 0 pixel

* sixteen columns: the reference row, a pixel with its hold forced, the sink, 0.1 pF for the
* column's wire and idle pixels, the comparator on its own supplies, and OUT into the latches
Xref0 vdd vrst pdr0 drst crst smp rsel_ref col0 0 refrow
Xpix0 vdd vrst pdp0 drst crst smp rsel_pix col0 0 pixel
Eforce0 hf0 0 vol='v(xdark.hold)'
Sforce0 xpix0.hold hf0 force 0 sw_ideal
XMcol0 col0 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol0 col0 0 100f
Vdd_c0 vdd_c0 0 {vdd}
Vddd_c0 vddd_c0 0 {vddd}
Xcmp0 vdd_c0 vddd_c0 0 conv az col0 ramp out0 comparator
Cout0 out0 0 50f

Xref1 vdd vrst pdr1 drst crst smp rsel_ref col1 0 refrow
Xpix1 vdd vrst pdp1 drst crst smp rsel_pix col1 0 pixel
Eforce1 hf1 0 vol='v(xdark.hold) - 1*dv'
Sforce1 xpix1.hold hf1 force 0 sw_ideal
XMcol1 col1 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol1 col1 0 100f
Vdd_c1 vdd_c1 0 {vdd}
Vddd_c1 vddd_c1 0 {vddd}
Xcmp1 vdd_c1 vddd_c1 0 conv az col1 ramp out1 comparator
Cout1 out1 0 50f

Xref2 vdd vrst pdr2 drst crst smp rsel_ref col2 0 refrow
Xpix2 vdd vrst pdp2 drst crst smp rsel_pix col2 0 pixel
Eforce2 hf2 0 vol='v(xdark.hold) - 2*dv'
Sforce2 xpix2.hold hf2 force 0 sw_ideal
XMcol2 col2 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol2 col2 0 100f
Vdd_c2 vdd_c2 0 {vdd}
Vddd_c2 vddd_c2 0 {vddd}
Xcmp2 vdd_c2 vddd_c2 0 conv az col2 ramp out2 comparator
Cout2 out2 0 50f

Xref3 vdd vrst pdr3 drst crst smp rsel_ref col3 0 refrow
Xpix3 vdd vrst pdp3 drst crst smp rsel_pix col3 0 pixel
Eforce3 hf3 0 vol='v(xdark.hold) - 3*dv'
Sforce3 xpix3.hold hf3 force 0 sw_ideal
XMcol3 col3 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol3 col3 0 100f
Vdd_c3 vdd_c3 0 {vdd}
Vddd_c3 vddd_c3 0 {vddd}
Xcmp3 vdd_c3 vddd_c3 0 conv az col3 ramp out3 comparator
Cout3 out3 0 50f

Xref4 vdd vrst pdr4 drst crst smp rsel_ref col4 0 refrow
Xpix4 vdd vrst pdp4 drst crst smp rsel_pix col4 0 pixel
Eforce4 hf4 0 vol='v(xdark.hold) - 4*dv'
Sforce4 xpix4.hold hf4 force 0 sw_ideal
XMcol4 col4 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol4 col4 0 100f
Vdd_c4 vdd_c4 0 {vdd}
Vddd_c4 vddd_c4 0 {vddd}
Xcmp4 vdd_c4 vddd_c4 0 conv az col4 ramp out4 comparator
Cout4 out4 0 50f

Xref5 vdd vrst pdr5 drst crst smp rsel_ref col5 0 refrow
Xpix5 vdd vrst pdp5 drst crst smp rsel_pix col5 0 pixel
Eforce5 hf5 0 vol='v(xdark.hold) - 5*dv'
Sforce5 xpix5.hold hf5 force 0 sw_ideal
XMcol5 col5 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol5 col5 0 100f
Vdd_c5 vdd_c5 0 {vdd}
Vddd_c5 vddd_c5 0 {vddd}
Xcmp5 vdd_c5 vddd_c5 0 conv az col5 ramp out5 comparator
Cout5 out5 0 50f

Xref6 vdd vrst pdr6 drst crst smp rsel_ref col6 0 refrow
Xpix6 vdd vrst pdp6 drst crst smp rsel_pix col6 0 pixel
Eforce6 hf6 0 vol='v(xdark.hold) - 6*dv'
Sforce6 xpix6.hold hf6 force 0 sw_ideal
XMcol6 col6 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol6 col6 0 100f
Vdd_c6 vdd_c6 0 {vdd}
Vddd_c6 vddd_c6 0 {vddd}
Xcmp6 vdd_c6 vddd_c6 0 conv az col6 ramp out6 comparator
Cout6 out6 0 50f

Xref7 vdd vrst pdr7 drst crst smp rsel_ref col7 0 refrow
Xpix7 vdd vrst pdp7 drst crst smp rsel_pix col7 0 pixel
Eforce7 hf7 0 vol='v(xdark.hold) - 7*dv'
Sforce7 xpix7.hold hf7 force 0 sw_ideal
XMcol7 col7 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol7 col7 0 100f
Vdd_c7 vdd_c7 0 {vdd}
Vddd_c7 vddd_c7 0 {vddd}
Xcmp7 vdd_c7 vddd_c7 0 conv az col7 ramp out7 comparator
Cout7 out7 0 50f

Xref8 vdd vrst pdr8 drst crst smp rsel_ref col8 0 refrow
Xpix8 vdd vrst pdp8 drst crst smp rsel_pix col8 0 pixel
Eforce8 hf8 0 vol='v(xdark.hold) - 8*dv'
Sforce8 xpix8.hold hf8 force 0 sw_ideal
XMcol8 col8 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol8 col8 0 100f
Vdd_c8 vdd_c8 0 {vdd}
Vddd_c8 vddd_c8 0 {vddd}
Xcmp8 vdd_c8 vddd_c8 0 conv az col8 ramp out8 comparator
Cout8 out8 0 50f

Xref9 vdd vrst pdr9 drst crst smp rsel_ref col9 0 refrow
Xpix9 vdd vrst pdp9 drst crst smp rsel_pix col9 0 pixel
Eforce9 hf9 0 vol='v(xdark.hold) - 9*dv'
Sforce9 xpix9.hold hf9 force 0 sw_ideal
XMcol9 col9 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol9 col9 0 100f
Vdd_c9 vdd_c9 0 {vdd}
Vddd_c9 vddd_c9 0 {vddd}
Xcmp9 vdd_c9 vddd_c9 0 conv az col9 ramp out9 comparator
Cout9 out9 0 50f

Xref10 vdd vrst pdr10 drst crst smp rsel_ref col10 0 refrow
Xpix10 vdd vrst pdp10 drst crst smp rsel_pix col10 0 pixel
Eforce10 hf10 0 vol='v(xdark.hold) - 10*dv'
Sforce10 xpix10.hold hf10 force 0 sw_ideal
XMcol10 col10 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol10 col10 0 100f
Vdd_c10 vdd_c10 0 {vdd}
Vddd_c10 vddd_c10 0 {vddd}
Xcmp10 vdd_c10 vddd_c10 0 conv az col10 ramp out10 comparator
Cout10 out10 0 50f

Xref11 vdd vrst pdr11 drst crst smp rsel_ref col11 0 refrow
Xpix11 vdd vrst pdp11 drst crst smp rsel_pix col11 0 pixel
Eforce11 hf11 0 vol='v(xdark.hold) - 11*dv'
Sforce11 xpix11.hold hf11 force 0 sw_ideal
XMcol11 col11 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol11 col11 0 100f
Vdd_c11 vdd_c11 0 {vdd}
Vddd_c11 vddd_c11 0 {vddd}
Xcmp11 vdd_c11 vddd_c11 0 conv az col11 ramp out11 comparator
Cout11 out11 0 50f

Xref12 vdd vrst pdr12 drst crst smp rsel_ref col12 0 refrow
Xpix12 vdd vrst pdp12 drst crst smp rsel_pix col12 0 pixel
Eforce12 hf12 0 vol='v(xdark.hold) - 12*dv'
Sforce12 xpix12.hold hf12 force 0 sw_ideal
XMcol12 col12 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol12 col12 0 100f
Vdd_c12 vdd_c12 0 {vdd}
Vddd_c12 vddd_c12 0 {vddd}
Xcmp12 vdd_c12 vddd_c12 0 conv az col12 ramp out12 comparator
Cout12 out12 0 50f

Xref13 vdd vrst pdr13 drst crst smp rsel_ref col13 0 refrow
Xpix13 vdd vrst pdp13 drst crst smp rsel_pix col13 0 pixel
Eforce13 hf13 0 vol='v(xdark.hold) - 13*dv'
Sforce13 xpix13.hold hf13 force 0 sw_ideal
XMcol13 col13 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol13 col13 0 100f
Vdd_c13 vdd_c13 0 {vdd}
Vddd_c13 vddd_c13 0 {vddd}
Xcmp13 vdd_c13 vddd_c13 0 conv az col13 ramp out13 comparator
Cout13 out13 0 50f

Xref14 vdd vrst pdr14 drst crst smp rsel_ref col14 0 refrow
Xpix14 vdd vrst pdp14 drst crst smp rsel_pix col14 0 pixel
Eforce14 hf14 0 vol='v(xdark.hold) - 14*dv'
Sforce14 xpix14.hold hf14 force 0 sw_ideal
XMcol14 col14 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol14 col14 0 100f
Vdd_c14 vdd_c14 0 {vdd}
Vddd_c14 vddd_c14 0 {vddd}
Xcmp14 vdd_c14 vddd_c14 0 conv az col14 ramp out14 comparator
Cout14 out14 0 50f

Xref15 vdd vrst pdr15 drst crst smp rsel_ref col15 0 refrow
Xpix15 vdd vrst pdp15 drst crst smp rsel_pix col15 0 pixel
Eforce15 hf15 0 vol='v(xdark.hold) - beyond'
Sforce15 xpix15.hold hf15 force 0 sw_ideal
XMcol15 col15 nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Ccol15 col15 0 100f
Vdd_c15 vdd_c15 0 {vdd}
Vddd_c15 vddd_c15 0 {vddd}
Xcmp15 vdd_c15 vddd_c15 0 conv az col15 ramp out15 comparator
Cout15 out15 0 50f

.csparam t_stop = {t_end + 20n}

* the post interpolates each flip; a 4 ns ceiling lands within 0.05 code of 1 ns at reltol 1e-6
.options method=gear reltol=1e-5 klu
.save v(ramp) v(count) v(conv) v(az) v(vdd) v(vddd) i(vdd_ramp) i(vbias)
.save v(xdark.hold) v(xref0.hold)
.save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.save v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
.save v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7)
.save v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15)
.save i(vdd_c0) i(vdd_c1) i(vdd_c2) i(vdd_c3) i(vdd_c4) i(vdd_c5) i(vdd_c6) i(vdd_c7)
.save i(vdd_c8) i(vdd_c9) i(vdd_c10) i(vdd_c11) i(vdd_c12) i(vdd_c13) i(vdd_c14) i(vdd_c15)
.save i(vddd_c0) i(vddd_c1) i(vddd_c2) i(vddd_c3) i(vddd_c4) i(vddd_c5) i(vddd_c6) i(vddd_c7)
.save i(vddd_c8) i(vddd_c9) i(vddd_c10) i(vddd_c11) i(vddd_c12) i(vddd_c13) i(vddd_c14) i(vddd_c15)
.control
set num_threads=1
tran 1n $&t_stop 0 4n
write adc_transfer.raw
.endc
.end
