* frames: the sequencer's frame signals for the PWL-driven channel benches
Vl_drst l_drst 0 pwl(0 {vddd} 400n {vddd} 401n 0
+ {t_f1+480n} 0 {t_f1+481n} {vddd} {t_f1+880n} {vddd} {t_f1+881n} 0
+ {t_f2+480n} 0 {t_f2+481n} {vddd} {t_f2+880n} {vddd} {t_f2+881n} 0)
Vl_crst l_crst 0 pwl(0 {vddd} 400n {vddd} 401n 0
+ {t_f1} 0 {t_f1+1n} {vddd} {t_f1+200n} {vddd} {t_f1+201n} 0
+ {t_f2} 0 {t_f2+1n} {vddd} {t_f2+200n} {vddd} {t_f2+201n} 0)
Vl_smp l_smp 0 pwl(0 0
+ {t_f1+240n} 0 {t_f1+241n} {vddd} {t_f1+440n} {vddd} {t_f1+441n} 0
+ {t_f2+240n} 0 {t_f2+241n} {vddd} {t_f2+440n} {vddd} {t_f2+441n} 0)
Vl_flush l_flush 0 pwl(0 {vddd} 160n {vddd} 161n 0
+ {t_f1} 0 {t_f1+1n} {vddd} {t_f1+80n} {vddd} {t_f1+81n} 0
+ {t_f1+480n} 0 {t_f1+481n} {vddd} {t_f1+640n} {vddd} {t_f1+641n} 0
+ {t_f2} 0 {t_f2+1n} {vddd} {t_f2+80n} {vddd} {t_f2+81n} 0
+ {t_f2+480n} 0 {t_f2+481n} {vddd} {t_f2+640n} {vddd} {t_f2+641n} 0)
