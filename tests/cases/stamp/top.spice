.include block.spice

* TOP OF A MADE-UP CIRCUIT
.subckt top vdd vss out
xblock vdd vss out block
cload out vss 10f   $ wire estimate
.ends top
