* tt
.temp 27
.param vdd=3.3
.param dvdd=1.2
