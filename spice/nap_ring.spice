.include nap_core.spice
.include regulator.spice
.include tapdec.spice
.include clkbuf.spice

* en drives reg_en directly until the enable controller exists
.subckt nap_ring vdd vss en tap0 tap1 tap2 c0 c1 c2 c3 vref ibias clk
xdec vdd vss tap0 tap1 tap2 t1 t2 t3 t4 t5 t6 t7 tapdec
xreg vdd vss en vref ibias t1 t2 t3 t4 t5 t6 t7 rail regulator
xcore vdd vss rail en c0 c1 c2 c3 clk_ls nap_core
xbuf vdd vss clk_ls en clk clkbuf

* WIRE ESTIMATES BETWEEN BLOCKS
cwr rail vss 20f   $ wire estimate, regulator to ring
cwo clk_ls vss 5f   $ wire estimate, core to clkbuf
.ends nap_ring
