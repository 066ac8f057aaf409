kind = "models"
kit  = "sky130"

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[spec]]
name   = "gain"
about  = "DC gain"
figure = "openloop.gain_db"
unit   = "dB"
min    = 80

[[spec]]
name    = "gain_stretch"
about   = "DC gain, stretch"
figure  = "openloop.gain_db"
unit    = "dB"
min     = 95
stretch = true

[[spec]]
name    = "gm_typical"
about   = "gm deviation, typical corner"
figure  = "gm.deviation_pct"
unit    = "%"
max     = 15
corners = ["tt"]

[[spec]]
name   = "startup"
about  = "Start-up time"
figure = "startup.settle_us"
unit   = "us"
max    = 10
