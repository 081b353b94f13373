* known answers of the checked offsets at seed 1
.option seed=1
.include checked_offset.inc
.end
