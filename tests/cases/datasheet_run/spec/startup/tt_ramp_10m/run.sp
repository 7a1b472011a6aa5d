* run at tt, 3.3 V, 27 C
.temp 27
.param vdd=3.3
.param dvdd=1.2
.param ramp=10m
