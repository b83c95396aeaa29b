include = "lavra-scan.limits.toml"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[cell]]
name = "pixel"
layout = "build/layout/pixel.gds"

[[spec]]
name = "lag"
about = "Image lag: hold one frame after a bright frame against a pixel that stayed dark"
figure = "lag.lag_mv"
max = 1
unit = "mV"

[[spec]]
name = "drift"
about = "Dark level's drift over 30 frames after the priming frame"
figure = "lag.drift_mv"
max = 1
unit = "mV"

[[spec]]
name = "leak"
about = "Hold-node leakage through the pixel's own devices, one operating point"
figure = "leak.leak_fa"
max = 2000
unit = "fA"
cell = "pixel"

[[spec]]
name = "ktc"
about = "Sampled kT/C noise at hold"
figure = "model.ktc_uv"
max = 148
unit = "uV"
