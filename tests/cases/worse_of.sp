* known answer: the larger of two unequal figures in both orders, and of equal ones
.include ../../benches/measures.inc
.control
let first_larger  = worse_of(2.5, 1.25)
let second_larger = worse_of(1.25, 2.5)
let equal         = worse_of(1.5, 1.5)
let one_negative  = worse_of(-0.5, 0.25)
print first_larger second_larger equal one_negative
.endc
.end
