* garbled input: the R1 excursion of a vector that the run did not save
.include ../../benches/measures.inc
vr1 r1 0 pwl(0 50m 10u 50m)
rr1 r1 0 1k
.save v(r1)
.control
tran 10n 10u 0 10n
let missing_pct = excursion_pct(time, v(q8), 50m, 3u)
print missing_pct
.endc
.end
