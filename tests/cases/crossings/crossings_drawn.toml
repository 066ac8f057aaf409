include = "crossings.toml"

[[cell]]
name       = "input_stage"
layout     = "build/layout/{cell}.gds"
parasitics = "c"
