* nap_ring start-up from enable, and stop
.include spice/nap_ring.spice
* KLU runs the routed nap_ctrl about 1.5 times faster than the default solver
.option klu

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
* bench supply for the bias source and the pin drivers
vbench bench 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 1p
ibias bench ibias {ibias}
rbias bench ibias 10meg
cbias ibias 0 1p

* RESET AND ENABLE DRIVERS, inverting, 100 ps edges
* por_n rises at 20 ns. en rises at 50 ns and falls at 2000 ns, a time that lands
* anywhere in a clk period.
vpor por_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xpord por_n por_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ pin driver, a real edge and source impedance
xporu por_n por_src bench bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ twice the nfet
ven en_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 2000n 0 2000.1n {vdd})
xend en en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ pin driver, a real edge and source impedance
xenu en en_src bench bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ twice the nfet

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
xr vdd 0 en por_n tap0 tap1 tap2 c0 c1 c2 c3 vref ibias clk ready nap_ring
cload clk 0 100f
cready ready 0 10f   $ one gate and its wire

.save v(clk) v(en) v(ready) v(xr.reg_en) v(xr.rail)
* 50 ps steps give the 20 ps run's settle time within 0.2 ns and its phases within 0.1 point
.tran 50p 2200n
.control
run
write startup.raw v(clk) v(en) v(ready) v(xr.reg_en) v(xr.rail)
.endc
.end
