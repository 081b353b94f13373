* tt
.option seed=1
.temp 27
