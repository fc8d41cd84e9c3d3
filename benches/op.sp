* nap_ring operating point with the bank in place
.include spice/nap_ring.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 1p
ibias bench ibias {ibias}
rbias bench ibias 10meg
cbias ibias 0 1p

* PINS, enabled and out of reset, tap 3 and code 8
ven en_src 0 {vdd}
ren en_src en 1k
vpor por_src 0 {vdd}
rpor por_src por_n 1k
vtap0 tap0 0 {vdd}
vtap1 tap1 0 {vdd}
vtap2 tap2 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}

xr vdd 0 en por_n tap0 tap1 tap2 c0 c1 c2 c3 0 0 0 0 vref ibias clk ready nap_ring $ fine bits off
cload clk 0 100f
cready ready 0 10f   $ one gate and its wire

* the ring sits at its metastable middle, so only the rail and an open bit's middle net are printed
.control
op
let rail_v = v(xr.rail)
* the extraction names bit 0's middle net in the n0 bank xb0_mid0
let bank_mid_v = v(xr.xcore.xb0_mid0)
print rail_v bank_mid_v
.endc
.end
