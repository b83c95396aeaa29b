colsel: on-resistance of the column select over the COL range

Vdd vdd 0 {vdd}
Vcol src 0 dc 1
Rsrc src col 100
Xsel vdd 0 vdd 0 col bus colsel

* bus and buffer input, with a test current out of BUS
Cbus bus 0 0.2p
Ibus bus 0 dc 1u

* over-lit reads land near 0.1 V, dark reads near 1.9 V (ff_hot)
.param col_lo=0.1
.param col_hi=2.0
.csparam col_lo={col_lo}
.csparam col_hi={col_hi}

.options reltol=1e-5
.control
set num_threads=1

* Ron = dV/dI from the drops at +1 uA and -1 uA, which also cancels any leakage
let points = 191
let step = (col_hi - col_lo) / (points - 1)
dc Vcol $&col_lo $&col_hi $&step
let drop_out = v(col) - v(bus)
let n_out = length(drop_out)
set out_plot = $curplot
set n_out = $&n_out
alter Ibus dc = -1u
dc Vcol $&col_lo $&col_hi $&step
let drop_in = v(col) - v(bus)
let n_in = length(drop_in)
if (n_in <> points) | ($n_out <> points)
  echo "ERROR: colsel: a COL sweep stopped short"
  quit 2
end

* worst over the sweep, preset so that a missing value stops the bench
let ron = ({$out_plot}.drop_out - drop_in) / 2u
let worst = -1
let k_worst = -1
let k = 0
while k < points
  if ron[k] > worst
    let worst = ron[k]
    let k_worst = k
  end
  let k = k + 1
end
if (vecmin(ron) <= 0) | (k_worst < 0)
  echo "ERROR: colsel: an on-resistance is not positive"
  quit 2
end
let ron_kohm = worst / 1000
let col_worst_v = col_lo + k_worst * step
echo "ron_kohm = $&ron_kohm"
echo "ron_worst_col_v = $&col_worst_v"
.endc
.end
