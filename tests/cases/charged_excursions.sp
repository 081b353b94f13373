* known answers of the rail excursions and the lowest value: a node that
* rises 0.5 V above a 3.3 V top at 1 us and 0.2 V at 3 us, another with the
* spikes in the other order, and the same below 0 V
.include ../../benches/measures.inc
vtop   top   0 3.3
vfirst first 0 pwl(0 3.3 0.9u 3.3 1u 3.8  1.1u 3.3 2.9u 3.3 3u 3.5  3.1u 3.3 10u 3.3)
vlater later 0 pwl(0 3.3 0.9u 3.3 1u 3.5  1.1u 3.3 2.9u 3.3 3u 3.8  3.1u 3.3 10u 3.3)
vdeep  deep  0 pwl(0 0   0.9u 0   1u -0.5 1.1u 0   2.9u 0   3u -0.2 3.1u 0   10u 0)
vshal  shal  0 pwl(0 0   0.9u 0   1u -0.2 1.1u 0   2.9u 0   3u -0.5 3.1u 0   10u 0)
vmid   mid   0 1.2
rtop   top   0 1k
rfirst first 0 1k
rlater later 0 1k
rdeep  deep  0 1k
rshal  shal  0 1k
rmid   mid   0 1k
.control
tran 5n 10u 0 5n
let first_above_v  = above_after(time, v(first), v(top), 2u)
let later_above_v  = above_after(time, v(later), v(top), 2u)
let first_all_v    = above_after(time, v(first), v(top), 0)
let mid_above_v    = above_after(time, v(mid), v(top), 2u)
let deep_below_v   = below_after(time, v(deep), 2u)
let shal_below_v   = below_after(time, v(shal), 2u)
let mid_below_v    = below_after(time, v(mid), 2u)
let deep_low_v     = low_after(time, v(deep), 2u)
let shal_low_v     = low_after(time, v(shal), 2u)
let worst_fl_v     = worse_of(first_above_v, later_above_v)
let worst_lf_v     = worse_of(later_above_v, first_above_v)
print first_above_v later_above_v first_all_v mid_above_v
print deep_below_v shal_below_v mid_below_v deep_low_v shal_low_v
print worst_fl_v worst_lf_v
.endc
.end
