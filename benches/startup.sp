* nap_ring start-up from enable
.include spice/nap_ring.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
* bench supply for the bias source and the enable driver
vbench bench 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 1p
ibias bench ibias {ibias}
rbias bench ibias 10meg
cbias ibias 0 1p

* ENABLE DRIVER, en rises at 50 ns with a 100 ps edge
ven en_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xend en en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenu en en_src bench bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* TRIM PINS, tap from the row and the middle code
vtap0 tap0_src 0 {vdd*(tap-2*floor(tap/2))}
vtap1 tap1_src 0 {vdd*(floor(tap/2)-2*floor(tap/4))}
vtap2 tap2_src 0 {vdd*floor(tap/4)}
rtap0 tap0_src tap0 1k
rtap1 tap1_src tap1 1k
rtap2 tap2_src tap2 1k
vc0 c0_src 0 0
vc1 c1_src 0 0
vc2 c2_src 0 0
vc3 c3_src 0 {vdd}
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k

* DEVICE UNDER TEST AND LOAD
xr vdd 0 en tap0 tap1 tap2 c0 c1 c2 c3 vref ibias clk nap_ring
cload clk 0 100f

.save v(clk) v(en) v(xr.rail)
.tran 20p 2500n
.control
run
write startup.raw v(clk) v(en) v(xr.rail)
.endc
.end
