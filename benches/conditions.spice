* conditions: the operating conditions every lavra-scan bench shares (a bench include, not a cell).
* t_int   integration time of the benches' frames
* i_bot   span-bottom photocurrent: over t_int it moves hold about 0.6 V below its dark level at tt
*         (PD swing ~1.36 V on ~200 fF; charge-sharing ratio ~0.44, architecture: operating point)
* i_over  over-lit photocurrent, 10 x i_bot (design review R3: droop, settle, spread)
* vab     DRST's off level (the anti-blooming bias) and VRST's flush level. 1.2 V, not the
*         plan's 0.85 V: at 0.85 V an over-lit pixel read 0.13 V on COL at tt, below the buffer's
*         output range, and its read took 161 ns (doc/failures.md); 1.2 V keeps the span >= 0.6 V
*         at ss_cold (the settle bench prints it at every corner).
* vidle   column side of the 15 idle column selects
* ibias   the core's bias current, from VDD into IBIAS
* t_f1, t_f2  start of the priming frame (40 ns after the 400 ns reset flush) and of the sampling frame;
*         a frame is CRST 200 ns, 40 ns gap, SMP 200 ns, 40 ns gap, DRST 400 ns (architecture: timing)
* t_frame_end  end of the sampling frame's DRST: reads start after it
.param t_int=4u
.param i_bot=62n
.param i_over={10*i_bot}
.param vab=1.2
.param vidle=1.0
.param ibias=10u
.param t_f1=440n
.param t_f2={t_f1+880n+t_int}
.param t_frame_end={t_f2+880n}
