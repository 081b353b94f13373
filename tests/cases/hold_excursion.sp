* known answers of the R1 excursion: 50 mV settled, a 1.5 mV rise after the
* start and a 2.5 mV dip, and a 10 mV swing before the start that is ignored
.include ../../benches/measures.inc
vr1 r1 0 pwl(0 60m 1u 60m 2u 50m 4u 50m 5u 51.5m 6u 50m 7u 50m 8u 47.5m 9u 50m 10u 50m)
vrise rise 0 pwl(0 60m 1u 60m 2u 50m 4u 50m 5u 51.5m 6u 50m 10u 50m)
rr1 r1 0 1k
rrise rise 0 1k
.control
tran 10n 10u 0 10n
let dip_pct    = excursion_pct(time, v(r1), 50m, 3u)
let rise_pct   = excursion_pct(time, v(rise), 50m, 3u)
let from_0_pct = excursion_pct(time, v(rise), 50m, 0)
print dip_pct rise_pct from_0_pct
.endc
.end
