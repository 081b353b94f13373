* known answer: outputs on, near and far from the nominal line at 27 and 125 degC
.include ../../benches/measures.inc
btemp tdie 0 v = temper
rtemp tdie 0 1k
.control
op
let tdie        = v(tdie)
let on_line     = off_line(1.2006, tdie)
let low_9pct    = off_line(1.2006 * 0.91, tdie)
let high_9pct   = off_line(1.2006 * 1.09, tdie)
let low_11pct   = off_line(1.2006 * 0.89, tdie)
let high_11pct  = off_line(1.2006 * 1.11, tdie)
let stuck       = off_line(0, tdie)
print on_line low_9pct high_9pct low_11pct high_11pct stuck
* as the benches use it: a stuck output's settling time becomes 1000 us
let stuck_us = 1.5
if off_line(0, tdie)
  let stuck_us = 1000
end
let kept_us = 1.5
if off_line(1.2006, tdie)
  let kept_us = 1000
end
print stuck_us kept_us
.endc
.end
