regulator loop gain with the ring as its averaged load

.include spice/regulator.spice
.include spice/tapdec.spice
.include spice/nap_core.spice
.include spice/clkbuf.spice

.param pass_gate_start=1.0 drive_start=0.8
* first guess of the ring's current, square law in the rail, 250 uA at 1.2 V
.param iring0={250u*((0.65+0.05*tap)/0.85)**2}

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vdd_reg vdd_reg 0 {vdd}           $ each regulator copy on its own supply
vdd_avg vdd_avg 0 dc {vdd} ac 0    $ ac 1 for the supply rejection
ven en_src 0 {vdd}
ren en_src reg_en 1k
vcode code_high 0 {vdd}
rc0 0 c0 1k                       $ code 8, the middle of the bank
rc1 0 c1 1k
rc2 0 c2 1k
rc3 code_high c3 1k

* TAP
vtap0 tap0_src 0 {vdd*(tap-2*floor(tap/2))}
vtap1 tap1_src 0 {vdd*(floor(tap/2)-2*floor(tap/4))}
vtap2 tap2_src 0 {vdd*floor(tap/4)}
rtap0 tap0_src tap0 1k
rtap1 tap1_src tap1 1k
rtap2 tap2_src tap2 1k
xdec vdd 0 tap0 tap1 tap2 t1 t2 t3 t4 t5 t6 t7 tapdec

* RUNNING COPY
vref1 vref1_src 0 {vref}
rref1 vref1_src vref1 10k
cref1 vref1 0 1p
ibias1 vdd ibias1 {ibias}
rbias1 ibias1 0 10meg
cbias1 ibias1 0 1p
xreg vdd_reg 0 reg_en vref1 ibias1 t1 t2 t3 t4 t5 t6 t7 rail regulator
cwire1 rail 0 20f                 $ wire estimate, regulator to ring
xcore vdd 0 rail reg_en c0 c1 c2 c3 0 0 0 0 clk_ls nap_core $ fine bits off
cls clk_ls 0 27.6f                $ nap_ctrl's ten clock pins (22.6 fF in the kit's Liberty) and the 5 fF wire estimate

.ic v(rail)={1+0.05*tap} v(xreg.mil)={1+0.05*tap} v(xreg.pg)={pass_gate_start} v(xreg.oa)={drive_start}
.ic v(xcore.n0)=0 v(xcore.n1)={1+0.05*tap} v(xcore.n2)=0 v(xcore.n3)={1+0.05*tap}

* AVERAGED COPY
vref2 vref2_src 0 dc {vref} ac 1
rref2 vref2_src vref2 10k
cref2 vref2 0 1p
ibias2 vdd ibias2 {ibias}
rbias2 ibias2 0 10meg
cbias2 ibias2 0 1p
xavg vdd_avg 0 reg_en vref2 ibias2 t1 t2 t3 t4 t5 t6 t7 rail_avg regulator
cwire2 rail_avg 0 20f
iring rail_avg 0 {iring0}         $ set to the running ring's average
cring rail_avg 0 1p               $ set to I/(V f) of the running ring

.control
option noinit

* PASS GATE START
* The running copy starts from the pass gate and driver gate that the averaged
* copy settles to at its first guess of the ring's current, so its rail is near
* its final value well before 320 ns.
save v(xavg.pg) v(xavg.oa)
op
let pass_gate = v(xavg.pg)
let drive = v(xavg.oa)
alterparam pass_gate_start = $&pass_gate
alterparam drive_start = $&drive
reset

* RUNNING RING
* The ring's current and frequency only size the averaged load, so 40 ps steps and
* 320 ns of settling do for them.
save v(vdd) v(rail) v(clk_ls) i(vdd_reg) i(vdd_avg)
tran 40p 520n
let half = 0.5*mean(v(vdd))
let rail_early = -1e30
let rail_late = -1e30
let supply_run = -1e30
let supply_avg = -1e30
let t_first = -1e30
let t_second = -1e30
let t_last = -1e30
let clk_low = -1e30
let clk_high = -1e30
meas tran rail_early avg v(rail) from=320n to=420n
meas tran rail_late avg v(rail) from=420n to=520n
meas tran supply_run avg i(vdd_reg) from=320n to=520n
meas tran supply_avg avg i(vdd_avg) from=320n to=520n
meas tran t_first when v(clk_ls)=$&half rise=1 td=320n
meas tran t_second when v(clk_ls)=$&half rise=2 td=320n
meas tran t_last when v(clk_ls)=$&half rise=last td=320n
meas tran clk_low min v(clk_ls) from=320n to=520n
meas tran clk_high max v(clk_ls) from=320n to=520n
if rail_early < 0 | rail_late < 0 | supply_run < -1 | supply_avg < -1 | t_first < 0 | t_second < 0 | t_last < 0 | clk_low < -1 | clk_high < -1
  echo error: a transient measure failed
  quit 1
end
if abs(rail_late - rail_early) > 5m
  echo error: the rail has not settled, $&rail_early V then $&rail_late V
  quit 1
end
if clk_high - clk_low < 1.8*half
  echo error: clk_ls does not swing rail to rail
  quit 1
end
let periods = floor((t_last - t_first)/(t_second - t_first) + 0.5)
if periods < 10
  echo error: only $&periods ring periods after 320 ns
  quit 1
end
let ring_hz = periods/(t_last - t_first)

* Both copies sit at the same rail, so their divider and tail currents are
* equal, and the difference of their supply currents is the ring's current
* less the first guess already on the averaged copy.
let ring_a = @iring[dc] + supply_avg - supply_run
let ring_f = ring_a/(rail_late*ring_hz)
if ring_hz < 50e6 | ring_hz > 1e9 | ring_a < 20u | ring_a > 2m
  echo error: ring frequency or current out of range
  quit 1
end
let ring_mhz = ring_hz/1e6
let ring_ua = ring_a/1u
let ring_pf = ring_f/1p
echo ring_mhz = $&ring_mhz
echo ring_ua = $&ring_ua
echo ring_pf = $&ring_pf
set rail_run = $&rail_late

* AVERAGED LOOP
save v(rail_avg) v(xavg.fb) v(vref2)
alter @iring[dc] = $&ring_a
alter cring = $&ring_f
op
let rail_error = v(rail_avg) - $rail_run
if abs(rail_error) > 5m
  echo error: the averaged copy misses the running rail by $&rail_error V
  quit 1
end

* The cell has no series point in its loop, so the signal enters at vref.
* For the differential pair that is a series source in front of the fb
* gate, and fb keeps its real gate load.
ac dec 40 10 1g
let loop = v(xavg.fb)/(v(vref2)-v(xavg.fb))
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
let gain_low = -1e30
let phase_low = -1e30
let ugf = -1e30
let phase_ugf = -1e30
meas ac gain_low find gain_db at=10
meas ac phase_low find phase_deg at=10
meas ac ugf when gain_db=0 cross=1
meas ac phase_ugf find phase_deg when gain_db=0 cross=1
if gain_low < 20 | phase_low < -60 | phase_low > 10
  echo error: no negative feedback at 10 Hz, $&gain_low dB at $&phase_low deg
  quit 1
end
if ugf < 1e5 | ugf > 30e6 | phase_ugf < -720
  echo error: crossover missing or outside 0.1 to 30 MHz
  quit 1
end
let ugf_mhz = ugf/1e6
let pm = 180 + phase_ugf
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm

* SUPPLY REJECTION
* The averaged copy again, driven at its own supply alone, rail over vdd.
alter @vref2[acmag] = 0
alter @vdd_avg[acmag] = 1
ac dec 40 1k 1g
let psr = db(v(rail_avg))
let psr_1m = -1e30
let psr_10m = -1e30
let psr_100m = -1e30
meas ac psr_1m find psr at=1meg
meas ac psr_10m find psr at=10meg
meas ac psr_100m find psr at=100meg
if psr_1m < -1e29 | psr_10m < -1e29 | psr_100m < -1e29
  echo error: a supply rejection measure failed
  quit 1
end
* worst over 100 kHz to 300 MHz, with the points outside pushed 1000 dB down
let outside = (real(frequency) lt 100k) or (real(frequency) gt 300meg)
let band = psr - 1000*outside
let psr_worst_db = vecmax(band)
let worst_index = 0
let index = 0
while index < length(band)
  if band[index] >= psr_worst_db
    let worst_index = index
  end
  let index = index + 1
end
let psr_worst_mhz = real(frequency[worst_index])/1e6
echo psr_1m_db = $&psr_1m
echo psr_10m_db = $&psr_10m
echo psr_100m_db = $&psr_100m
echo psr_worst_db = $&psr_worst_db
echo psr_worst_mhz = $&psr_worst_mhz
wrdata rejection.txt psr
.endc

.end
