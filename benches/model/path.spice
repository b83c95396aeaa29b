model path: the read path from a forced hold to OUT, its transfer and its noise
.include benches/conditions.spice
.include benches/photodiode.spice
.include spice/column.spice

Vdd vdd 0 {vdd}
Vab vab 0 {vab}
Vidle vidle 0 {vidle}
Vrow_on row_on 0 {vdd}

* read path: column with row 0 read, column select on, idle selects on the bus, core
Ib_p vdd ibias_p {ibias}
Xcol vdd vdd 0 vab vdd 0 row_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 col column
Xpd0 pd0 0 photodiode iph=0
Xpd1 pd1 0 photodiode iph=0
Xpd2 pd2 0 photodiode iph=0
Xpd3 pd3 0 photodiode iph=0
Xpd4 pd4 0 photodiode iph=0
Xpd5 pd5 0 photodiode iph=0
Xpd6 pd6 0 photodiode iph=0
Xpd7 pd7 0 photodiode iph=0
Xpd8 pd8 0 photodiode iph=0
Xpd9 pd9 0 photodiode iph=0
Xpd10 pd10 0 photodiode iph=0
Xpd11 pd11 0 photodiode iph=0
Xpd12 pd12 0 photodiode iph=0
Xpd13 pd13 0 photodiode iph=0
Xpd14 pd14 0 photodiode iph=0
Xpd15 pd15 0 photodiode iph=0
Vh_p xcol.xpix0_hold 0 dc {v_top} ac 1
Xsel vdd 0 vdd 0 col bus colsel
Xidle1 vdd 0 0 vdd vidle bus colsel
Xidle2 vdd 0 0 vdd vidle bus colsel
Xidle3 vdd 0 0 vdd vidle bus colsel
Xidle4 vdd 0 0 vdd vidle bus colsel
Xidle5 vdd 0 0 vdd vidle bus colsel
Xidle6 vdd 0 0 vdd vidle bus colsel
Xidle7 vdd 0 0 vdd vidle bus colsel
Xidle8 vdd 0 0 vdd vidle bus colsel
Xidle9 vdd 0 0 vdd vidle bus colsel
Xidle10 vdd 0 0 vdd vidle bus colsel
Xidle11 vdd 0 0 vdd vidle bus colsel
Xidle12 vdd 0 0 vdd vidle bus colsel
Xidle13 vdd 0 0 vdd vidle bus colsel
Xidle14 vdd 0 0 vdd vidle bus colsel
Xidle15 vdd 0 0 vdd vidle bus colsel
Cbus bus 0 50f
Xcore_p vdd 0 ibias_p col bus out_p out_p core
Cl_p out_p 0 5p


.csparam v_top={v_top}
.csparam v_mid={v_top-0.3}
.csparam v_bot={v_top-0.6}
* default solver: KLU breaks .noise
.options method=gear reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vh_p $&v_bot $&v_top 0.01
wrdata path.txt v(xcol.xpix0_hold) v(col) v(bus) v(out_p)
alter vh_p dc = $&v_mid
noise v(out_p) vh_p dec 20 1 10g 1
setplot noise2
print onoise_total
setplot noise1
set filetype=ascii
write noise1.raw all
.endc
.end
