Loop deck without a corner of its own

vvdd vdd 0 3.3
rload vdd 0 1k
.end
