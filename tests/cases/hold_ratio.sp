* known answers of the start-up hold ratio: the smallest of three readings
* in every position, and a part that moves, a dead core or a missed reading
.include ../../benches/measures.inc
.control
let dvbe          = dvbe_volts(-40)

* smaller of two, both orders
let first_less    = lesser_of(1.5, 4.0)
let second_less   = lesser_of(4.0, 1.5)

* 2.4 uA over 0.3 uA, and the smallest of three at each place
let single        = hold_ratio(2.4u, 0.3u)
let low_least     = least_ratio(2.4u, 0.6u, 2.4u, 0.3u, 2.4u, 0.2u)
let high_least    = least_ratio(2.4u, 0.2u, 2.4u, 0.6u, 2.4u, 0.3u)
let back_least    = least_ratio(2.4u, 0.3u, 2.4u, 0.2u, 2.4u, 0.6u)

* a working part, and one whose R1 moves by 1.9 % or 2.1 %
let good          = checked_hold_ratio(2.4u, 0.3u, 2.4u, 0.4u, 2.4u, 0.3u, dvbe, 0.5, -40)
let moved_inside  = checked_hold_ratio(2.4u, 0.3u, 2.4u, 0.4u, 2.4u, 0.3u, dvbe, 1.9, -40)
let moved_outside = checked_hold_ratio(2.4u, 0.3u, 2.4u, 0.4u, 2.4u, 0.3u, dvbe, 2.1, -40)

* a dead core, and R1 at 70 % of dVbe
let dead          = checked_hold_ratio(2.4u, 0.3u, 2.4u, 0.4u, 2.4u, 0.3u, 0.1p, 0.5, -40)
let low_core      = checked_hold_ratio(2.4u, 0.3u, 2.4u, 0.4u, 2.4u, 0.3u, 0.7 * dvbe, 0.5, -40)

* a reading whose measure found nothing
let unread_copy   = checked_hold_ratio(2.4u, 0.3u, 1e99, 0.4u, 2.4u, 0.3u, dvbe, 0.5, -40)
let unread_pull   = checked_hold_ratio(2.4u, 0.3u, 2.4u, 0.4u, 2.4u, 1e99, dvbe, 0.5, -40)
let unread_r1     = checked_hold_ratio(2.4u, 0.3u, 2.4u, 0.4u, 2.4u, 0.3u, 1e99, 0.5, -40)
* the branch fired again: ratio 0, or s above 0.5 V, or both
let quiet         = branch_fired(6.0, 0.01)
let s_high        = branch_fired(6.0, 0.6)
let r1_moved      = branch_fired(0, 0.01)
let both          = branch_fired(0, 2.0)
let s_just_below  = branch_fired(6.0, 0.49)
print quiet s_high r1_moved both s_just_below
print first_less second_less single low_least high_least back_least
print good moved_inside moved_outside dead low_core unread_copy unread_pull unread_r1
.endc
.end
