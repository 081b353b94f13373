* tt
.option seed=1 method=gear reltol=1e-4 rshunt=1e12
.temp 27
.param vdd=3.3
