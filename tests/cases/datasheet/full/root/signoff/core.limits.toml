kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "pm_core"
about = "Output amplifier phase margin into 5 pF, unity gain, extracted core alone"
figure = "pm.pm_deg"
min = 60
unit = "deg"
cell = "core"
