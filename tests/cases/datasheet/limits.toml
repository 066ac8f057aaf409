# ------------------------------------------------------------------------------
# limits.toml : two corners and three rows for the datasheet tests
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40

[[spec]]
name   = "gain"
about  = "DC gain"
figure = "openloop.gain_db"
unit   = "dB"
min    = 80

[[spec]]
name   = "noise"
about  = "Noise at 1 kHz"
figure = "noise.en_1k_nv"
unit   = "nV/rtHz"
max    = 80

[[spec]]
name    = "offset"
about   = "Offset at 3 sigma"
figure  = "offset.offset_mv"
unit    = "mV"
min     = -6
max     = 6
corners = ["tt"]
