regulator operating point, rail per tap and own current

.lib benches/blocks/corners.lib typical
.temp 27
.param vdd=1.8 vref=0.9 ibias=5e-6 tap=0 iload=250e-6

.include spice/regulator.spice
.include spice/tapdec.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 1p
ibias vdd ibias {ibias}
rbias ibias 0 10meg
cbias ibias 0 1p
een en_src 0 vdd 0 1
ren en_src reg_en 1k

* TAP
etap0 tap0_src 0 vdd 0 {tap-2*floor(tap/2)}
etap1 tap1_src 0 vdd 0 {floor(tap/2)-2*floor(tap/4)}
etap2 tap2_src 0 vdd 0 {floor(tap/4)}
rtap0 tap0_src tap0 1k
rtap1 tap1_src tap1 1k
rtap2 tap2_src tap2 1k
xdec vdd 0 tap0 tap1 tap2 t1 t2 t3 t4 t5 t6 t7 tapdec

* REGULATOR AND LOAD
xreg vdd 0 reg_en vref ibias t1 t2 t3 t4 t5 t6 t7 rail regulator
iload rail 0 {iload}
rkeep rail 0 100meg               $ keeps the rail defined when disabled with no load

.control
let k = 0
while k < 8
  alterparam tap = $&k
  reset
  op
  let vdsat = @m.xreg.xpass.msky130_fd_pr__pfet_01v8[vdsat]
  let iown = -i(vdd) - @iload[dc]
  echo tap $&k rail $&v(rail) fb $&v(xreg.fb) pg $&v(xreg.pg) tail $&v(xreg.xota.tail) da $&v(xreg.xota.da) oa $&v(xreg.oa) vdsat $&vdsat iown $&iown
  let k = k + 1
end

* DISABLED
alter een gain = 0
alter @iload[dc] = 0
op
let iown = -i(vdd)
echo disabled rail $&v(rail) pg $&v(xreg.pg) iown $&iown
.endc

.end
