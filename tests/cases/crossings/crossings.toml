include = "limits.toml"

[[corner]]
name    = "slow_vdd_high"
process = "ss"
vdd     = 1.98
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "fast_hot_vdd_low"
process = "ff"
vdd     = 1.62
temp    = 125
res     = "low"
cap     = "low"
