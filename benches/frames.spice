* frames: the logic inputs of the frame signals for the PWL-driven channel benches (an include).
* Reset flush 0-400 ns (DRST and CRST, design review R1), the priming frame at t_f1 and the
* sampling frame at t_f2, each CRST 200 ns, 40 ns gap, SMP 200 ns, 40 ns gap, DRST 400 ns, as the
* sequencer makes them (architecture: timing); levels 0 / {vddd}, 1 ns edges.
Vl_drst l_drst 0 pwl(0 {vddd} 400n {vddd} 401n 0
+ {t_f1+480n} 0 {t_f1+481n} {vddd} {t_f1+880n} {vddd} {t_f1+881n} 0
+ {t_f2+480n} 0 {t_f2+481n} {vddd} {t_f2+880n} {vddd} {t_f2+881n} 0)
Vl_crst l_crst 0 pwl(0 {vddd} 400n {vddd} 401n 0
+ {t_f1} 0 {t_f1+1n} {vddd} {t_f1+200n} {vddd} {t_f1+201n} 0
+ {t_f2} 0 {t_f2+1n} {vddd} {t_f2+200n} {vddd} {t_f2+201n} 0)
Vl_smp l_smp 0 pwl(0 0
+ {t_f1+240n} 0 {t_f1+241n} {vddd} {t_f1+440n} {vddd} {t_f1+441n} 0
+ {t_f2+240n} 0 {t_f2+241n} {vddd} {t_f2+440n} {vddd} {t_f2+441n} 0)
