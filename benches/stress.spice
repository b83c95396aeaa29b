stress: device stress over a frame and reads, the farthest node past a rail and across a device
.include benches/conditions.spice
.include benches/photodiode.spice
.include spice/column.spice
.include spice/channel.spice
* rows 0-7 dark, 8-15 over-lit
.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0
.param iph8={i_over} iph9={i_over} iph10={i_over} iph11={i_over} iph12={i_over} iph13={i_over} iph14={i_over} iph15={i_over}
.include benches/channel_fixture.spice
.include benches/frames.spice
* reads of rows 8, 0, 9 and 1, 400 ns each
.param t_r1={t_frame_end+100n}
.param t_r2={t_r1+600n}
.param t_r3={t_r2+600n}
.param t_r4={t_r3+600n}
Vl_rsel8 l_rsel8 0 pwl(0 0 {t_r1} 0 {t_r1+1n} {vddd} {t_r1+520n} {vddd} {t_r1+521n} 0)
Vl_rsel0 l_rsel0 0 pwl(0 0 {t_r2} 0 {t_r2+1n} {vddd} {t_r2+520n} {vddd} {t_r2+521n} 0)
Vl_rsel9 l_rsel9 0 pwl(0 0 {t_r3} 0 {t_r3+1n} {vddd} {t_r3+520n} {vddd} {t_r3+521n} 0)
Vl_rsel1 l_rsel1 0 pwl(0 0 {t_r4} 0 {t_r4+1n} {vddd} {t_r4+520n} {vddd} {t_r4+521n} 0)
Vl_rsel2 l_rsel2 0 0
Vl_rsel3 l_rsel3 0 0
Vl_rsel4 l_rsel4 0 0
Vl_rsel5 l_rsel5 0 0
Vl_rsel6 l_rsel6 0 0
Vl_rsel7 l_rsel7 0 0
Vl_rsel10 l_rsel10 0 0
Vl_rsel11 l_rsel11 0 0
Vl_rsel12 l_rsel12 0 0
Vl_rsel13 l_rsel13 0 0
Vl_rsel14 l_rsel14 0 0
Vl_rsel15 l_rsel15 0 0
Vl_csel l_csel 0 pwl(0 0
+ {t_r1+100n} 0 {t_r1+101n} {vddd} {t_r1+500n} {vddd} {t_r1+501n} 0
+ {t_r2+100n} 0 {t_r2+101n} {vddd} {t_r2+500n} {vddd} {t_r2+501n} 0
+ {t_r3+100n} 0 {t_r3+101n} {vddd} {t_r3+500n} {vddd} {t_r3+501n} 0
+ {t_r4+100n} 0 {t_r4+101n} {vddd} {t_r4+500n} {vddd} {t_r4+501n} 0)
* judged from the end of the supplies' ramp
.csparam t_start=100n
.csparam t_stop={t_r4+700n}
.csparam v_supply={vdd}
* gmin 1e-15 because the default 1e-12 S on each junction drains the floating hold by pA
.options method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
* every node is saved, because every device is judged; 2 ns steps keep the file small
tran 1n $&t_stop 0 2n uic
write stress.raw
echo "$&t_start $&v_supply" > stress_window.txt
.endc
.end
