* shared conditions
.param t_int=4u
.param vab=1.2
.param vidle=1.0
.param ibias=10u
