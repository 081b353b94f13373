* tt
.param vdd=3.3
.param vdd=3.0
