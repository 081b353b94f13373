* known answers of the checked offsets at seed 2
.option seed=2
.include checked_offset.inc
.end
