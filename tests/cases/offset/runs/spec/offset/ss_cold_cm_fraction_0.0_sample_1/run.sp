* run at ss, 1.62 V, -40 C, res high, cap high
.option seed=1 
.temp -40
.param vdd=1.62
.param cm_fraction=0.0
.include cells.spice
.param vdd=1.8
.param cm_fraction=0.5
.param vdd=1.62
.param cm_fraction=0.0
.end
