model amp: the readout core's amplifier at unity gain into 5 pF
.include benches/conditions.spice

Vdd vdd 0 {vdd}

* amplifier: unity gain into 5 pF, INP from a source, its column sink on a fixed level
Ib_a vdd ibias_a {ibias}
Vin_a inp_a 0 {v_top-1.2}
Vcol_a col_a 0 {v_top-1.2}
Xcore_a vdd 0 ibias_a col_a inp_a out_a out_a core
Cl_a out_a 0 5p


.options method=gear reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vin_a 0.2 2.6 0.01
wrdata amp.txt v(inp_a) v(out_a)
.endc
.end
