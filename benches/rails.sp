regulator rail at each of the eight taps, loaded with the ring's estimated current

.include spice/regulator.spice
.include spice/tapdec.spice

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src reg_en 1k
vref vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 1p
ibias vdd ibias {ibias}
rbias ibias 0 10meg
cbias ibias 0 1p

* TAP, set by the control loop
vtap0 tap0_src 0 0
vtap1 tap1_src 0 0
vtap2 tap2_src 0 0
rtap0 tap0_src tap0 1k
rtap1 tap1_src tap1 1k
rtap2 tap2_src tap2 1k
xdec vdd 0 tap0 tap1 tap2 t1 t2 t3 t4 t5 t6 t7 tapdec

* REGULATOR
xreg vdd 0 reg_en vref ibias t1 t2 t3 t4 t5 t6 t7 rail regulator
cwire rail 0 20f                  $ wire estimate, regulator to ring
iring rail 0 150u                 $ set at each tap to the ring's estimated current

.control
* The ring's current follows the square law in the rail less 0.35 V, 250 uA at
* 1.2 V, within 31 uA of the loop bench's running ring at taps 0 and 7 at typical.
* With 65 dB of loop gain that error moves the rail by microvolts.
let supply = @vdd[dc]
let reference = @vref[dc]
let rails = vector(8)
let tap = 0
while tap < 8
  let bit0 = tap - 2*floor(tap/2)
  let bit1 = floor(tap/2) - 2*floor(tap/4)
  let bit2 = floor(tap/4)
  let level0 = supply*bit0
  let level1 = supply*bit1
  let level2 = supply*bit2
  let load = 250u*((0.65 + 0.05*tap)/0.85)^2
  alter vtap0 dc = $&level0
  alter vtap1 dc = $&level1
  alter vtap2 dc = $&level2
  alter iring dc = $&load
  op
  let rails[tap] = v(rail)
  let tap = tap + 1
end

* DESIGN RAILS
* The divider is designed for 1.00 V at tap 0 and 50 mV a tap at vref = 0.9 V.
let design = reference*(1.0 + 0.05*vector(8))/0.9
let error = rails - design
if vecmax(abs(error)) > 0.1
  echo error: a rail is more than 100 mV from its design value, the operating point failed
  quit 1
end
let steps = rails[1,7] - rails[0,6]
let step_design = reference*0.05/0.9
let rail_error_mv = 1000*vecmax(abs(error))
let offset_mv = 1000*mean(error)
let step_error_mv = 1000*vecmax(abs(steps - step_design))
let rail0 = rails[0]
let rail7 = rails[7]
echo rail0_v = $&rail0
echo rail7_v = $&rail7
echo offset_mv = $&offset_mv
echo rail_error_mv = $&rail_error_mv
echo step_error_mv = $&step_error_mv
.endc

.end
