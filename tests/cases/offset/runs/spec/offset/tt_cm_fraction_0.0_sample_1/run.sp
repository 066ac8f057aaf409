* run at tt, 1.8 V, 27 C
.option seed=1 
.temp 27
.param vdd=1.8
.param cm_fraction=0.0
.include cells.spice
.param vdd=1.8
.param cm_fraction=0.5
.param vdd=1.8
.param cm_fraction=0.0
.end
