colclamp: the floor the clamp holds COL at

.include benches/conditions.spice
Vdd vdd 0 {vdd}
Vcsel csel 0 {vdd}
Vcrst crst 0 0
Xclamp vdd 0 csel crst col colclamp

* the column's sink, ideal, with no pixel left to hold COL up
Isink col 0 5u

.options reltol=1e-5
.control
set num_threads=1

* floor, enabled by CSEL, then by CRST alone
op
let floor = v(col)
let vg_ratio = v(xclamp.vg) / v(vdd)
set csel_plot = $curplot
alter Vcsel dc = 0
alter Vcrst dc = $&vdd
op
let floor_crst = v(col)
let floor = {$csel_plot}.floor
let vg_ratio = {$csel_plot}.vg_ratio

* The operating point has no fallback here: a divider that did not settle, or a clamp that
* lets COL run away, stops the bench.
if (abs(vg_ratio - 1/3) > 0.02) | (floor < -0.5) | (floor > v(vdd)) | (floor_crst < -0.5)
  echo "ERROR: colclamp: no sane operating point"
  print vg_ratio floor floor_crst
  quit 2
end

echo "floor_v = $&floor"
echo "floor_crst_v = $&floor_crst"
echo "vg_ratio = $&vg_ratio"
.endc
.end
