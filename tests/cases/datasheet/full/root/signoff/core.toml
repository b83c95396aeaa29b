include = "core.limits.toml"

[[cell]]
name = "core"
layout = "build/layout/core.gds"
