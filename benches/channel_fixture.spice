* channel_fixture: the channel with its supplies, biases, 5 pF load and photodiodes

* supplies and biases ramp up from 0 V, because the channel has no well-posed operating point
Vdd vdd 0 pwl(0 0 20n {vdd})
Vddd vddd 0 pwl(0 0 20n {vddd})
Vab vab 0 pwl(0 0 20n {vab})
Vidle vidle 0 pwl(0 0 20n {vidle})
Ibias vdd ibias pwl(0 0 20n {ibias})

* channel into 5 pF
Xch vdd vddd 0 vab ibias vidle l_flush l_drst l_crst l_smp l_rsel0 l_rsel1 l_rsel2 l_rsel3 l_rsel4 l_rsel5 l_rsel6 l_rsel7 l_rsel8 l_rsel9 l_rsel10 l_rsel11 l_rsel12 l_rsel13 l_rsel14 l_rsel15 l_csel pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 out channel
Cload out 0 5p

* bench photodiodes
Xpd0 pd0 0 photodiode iph={iph0}
Xpd1 pd1 0 photodiode iph={iph1}
Xpd2 pd2 0 photodiode iph={iph2}
Xpd3 pd3 0 photodiode iph={iph3}
Xpd4 pd4 0 photodiode iph={iph4}
Xpd5 pd5 0 photodiode iph={iph5}
Xpd6 pd6 0 photodiode iph={iph6}
Xpd7 pd7 0 photodiode iph={iph7}
Xpd8 pd8 0 photodiode iph={iph8}
Xpd9 pd9 0 photodiode iph={iph9}
Xpd10 pd10 0 photodiode iph={iph10}
Xpd11 pd11 0 photodiode iph={iph11}
Xpd12 pd12 0 photodiode iph={iph12}
Xpd13 pd13 0 photodiode iph={iph13}
Xpd14 pd14 0 photodiode iph={iph14}
Xpd15 pd15 0 photodiode iph={iph15}

.include benches/pd_start.spice
