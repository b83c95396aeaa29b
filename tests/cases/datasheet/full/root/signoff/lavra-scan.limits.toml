kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_hot_lv"
process = "ff"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.08}

[[spec]]
name = "inl"
about = "Best-fit INL, hold node to output, over the 0.6 V hold span below the dark level"
figure = "inl.inl_pct"
max = 1.0
unit = "% of span"
cell = "core"

[[spec]]
name = "settle"
about = "Read settling from the column-select edge to within 2 mV of final, into 5 pF"
figure = "settle.settle_ns"
max = 150
unit = "ns"
cell = "core"

[[spec]]
name = "read_spread"
about = "Spread (max - min) of ten consecutive reads of one pixel"
figure = "spread.spread_mv"
max = 1.0
unit = "mV"
cell = "pixel"

[[spec]]
name = "droop"
about = "Hold-node droop over 100 us at 85 C, pixel bench"
figure = "droop.droop_mv"
max = 2.0
unit = "mV"
cell = "pixel"

[[spec]]
name = "pm"
about = "Output amplifier phase margin into 5 pF, unity gain"
figure = "pm.pm_deg"
min = 60
unit = "deg"
cell = "core"

[[spec]]
name = "dr"
about = "Read-chain dynamic range: 0.6 V hold span over total rms noise referred to the hold node (model; worst corner)"
figure = "model.dr_db"
min = 66
unit = "dB"

[[spec]]
name = "model_inl_gap"
about = "Model INL against transistor INL at the same corner"
figure = "model.inl_gap_pct"
max = 0.3
unit = "% of span"

[[spec]]
name = "function_typ"
about = "Whole channel through the sequencer at typical (make typ): reads that do not return the row asked for"
figure = "typ.wrong_reads"
max = 0
unit = "reads"

[[spec]]
name = "inl_mc"
about = "Best-fit INL over mismatch samples"
figure = "inl.inl_pct"
max = 1.0
unit = "% of span"
cell = "core"

[[spec]]
name = "dr_stretch"
about = "Read-chain dynamic range, stretch"
figure = "model.dr_db"
min = 70
unit = "dB"
stretch = true
