* known answers of the checked supply currents: 3.3 V into 33 kOhm draws
* 100 uA, into 33 MOhm 100 nA, for a working part, a failing part and a
* measure that finds nothing
.include ../../benches/measures.inc
vbig   big   0 3.3
vsmall small 0 3.3
rbig   big   0 33k
rsmall small 0 33meg
.control
tran 10n 2u 0 10n
let dvbe      = dvbe_volts(27)
let big_avg   = 1e99
let small_avg = 1e99
let late_avg  = 1e99
meas tran big_avg avg i(vbig) from=0.5u to=1.5u
meas tran small_avg avg i(vsmall) from=0.5u to=1.5u
meas tran late_avg avg i(vbig) from=5u to=6u
let big_avg   = reached(time, big_avg, 1.5u)
let small_avg = reached(time, small_avg, 1.5u)
let late_avg  = reached(time, late_avg, 6u)

* working part
let good_ua       = checked_ua(big_avg, dvbe, 27, 1.2, 1.2)
let good_na       = checked_na(small_avg, dvbe, 27, 1.2, 1.2)

* dead core, and an output 11 mV from its tap
let dead_ua       = checked_ua(big_avg, 0.1p, 27, 1.2, 1.2)
let dead_na       = checked_na(small_avg, 0.1p, 27, 1.2, 1.2)
let apart_ua      = checked_ua(big_avg, dvbe, 27, 1.211, 1.2)

* a current or a reading whose measure found nothing
let late_ua       = checked_ua(late_avg, dvbe, 27, 1.2, 1.2)
let late_na       = checked_na(late_avg, dvbe, 27, 1.2, 1.2)
let unread_tap_ua = checked_ua(big_avg, dvbe, 27, 1.2, 1e99)
print good_ua good_na dead_ua dead_na apart_ua late_ua late_na unread_tap_ua
.endc
.end
