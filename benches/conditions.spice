* conditions: the operating conditions every bench shares
.param t_int=4u

* span-bottom and over-lit photocurrents
.param i_bot=75n
.param i_over={10*i_bot}

* VAB 1.2 V, not the plan's 0.85 V: the anti-blooming clamp stops an over-lit photodiode higher,
* so its read lands nearer the buffer's range
.param vab=1.2

* idle column selects, core bias
.param vidle=1.0
.param ibias=10u

* priming frame, sampling frame, end of its DRST
.param t_f1=440n
.param t_f2={t_f1+880n+t_int}
.param t_frame_end={t_f2+880n}
