.subckt block vdd vss out
* PULL-UP
rup out vdd 10k   $ upper leg
rdown out vss 10k
.ends block
