Design review
=============

The plan was reviewed before any design work, by reading and hand calculation, and again in a second reading of the plan and the specification. The table keeps each failing case that held for the plan, its severity, the fix or the reason for none, and the test or run that covers it. Figures are from the sign-off run named in the README, with nap_core extracted and the other blocks as schematics, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The selected tap sits at 0.9 V, so an nfet tap switch there is below threshold at slow_cold and adds a pole near the loop's crossover.
     - Serious
     - The OTA input is wired to one fixed divider node, and the tap shorts lower segments to vss through nfet_01v8 switches whose sources sit at vss (4 um, under 200 Ohm at slow_cold). tapdec is a thermometer decoder. Phase margin at slow_cold is 64.1 degrees at tap 0 and 79.1 degrees at tap 7 with the extracted core.
     - loop bench at slow_cold, taps 0 and 7 (phase_margin); supply bench at slow_cold (supply_shift)
   * - R2
     - An always-clocked ready counter and a ring budgeted at code 0 put the supply current near 420 uA.
     - Serious
     - The ring is budgeted at the mid code, and nap_ctrl stops its counter's clock with a second kit clock gate once ready is high. Its synchroniser, the control flops of its half-rate count, its enable latch and both gates stay clocked, so the routed nap_ctrl draws 20.4 uA at 200 MHz and typical (17.6 to 24.7 uA at the three corners, ctrl_idle bench of ``make review``) against the plan's 3 uA. The whole circuit drew 343.3 uA at typical at the trimmed code, with the extracted core, tap 4 and the routed nap_ctrl before its count went to half rate, which draws 11.7 uA in the ctrl_idle bench.
     - current bench at typical after ready, with the routed nap_ctrl (supply_current); ctrl_idle bench of ``make review``
   * - R3
     - About 160 whole-circuit transients from enable make one CI pass take about an hour.
     - Serious
     - Frequency benches start from the settled state and run 0.2 to 0.5 us, with nap_ctrl idle (its clock gate cell only). Code searches run in one ngspice session through its shared library. One settled transient costs 75 CPU seconds per simulated microsecond at typical with the extracted core, against the plan's 40. The routed nap_ctrl had 770 transistors, not 500 (932 since B4), and made a 2.5 us start-up run take 19 minutes alone on a core. With KLU and 50 ps steps it took 11 minutes, with the same settle time within 0.2 ns. With nap_ctrl co-simulated (B2) and the bank's 20 switches, the longest run of the README's ``.ci/run`` took 8.1 minutes and the whole run 15.5 minutes on 8 cores, inside the 30 minutes aimed at, so the case is closed.
     - cpu bench at typical; CI wall time in the README
   * - R4
     - A cap-high MIM unit makes the first trim step over 4% at slow_cold, so half a step can exceed the 2% row.
     - Serious
     - Every step is an identical pair of MIM units, and each bit has one switch across the lower units of its pairs, so C0 follows the MIM corner. This does not close the case. On the drawn core the upper unit is 2 x 2.5 um to hold the code range against the wiring (see C1), and the steps from code 0 to 1 and from 1 to 2 are 4.9 and 5.3% at slow_cold and 4.1 and 4.6% at fast_hot (tuning bench of ``make plots``). The three corners trim within 1.10 to 1.19% at codes 8, 1 and 13, but a die midway between two low codes would trim to about 2.6%. A finer least significant step needs a fifth bit, which changes the pins. The case stays open.
     - range bench at slow_cold and fast_hot (step0_pct, range_ratio) and tuning bench of ``make plots``; trim bench at every corner (clock_trimmed); mismatch bench (mismatch_code0, mismatch_code15)
   * - R5
     - Two MIM units in series leave a middle node with no DC path, so every operating point is singular.
     - Moderate
     - The pair structure of R4 gives each bit's middle net its switch's drain. The operating point of the whole circuit converges with the rail at 1.1491 V and an open bit's middle net at 0 V.
     - op bench at typical; loop bench, which needs an operating point
   * - R6
     - A bisection of four probes cannot return "no code fits" and can report code 0 without simulating it.
     - Moderate
     - After the bisection both bracketing codes are simulated and the nearer by measured frequency is kept. With no bracket the nearest measured end code is reported, which fails the row.
     - tests/test_search.py (answer at code 0, at code 15, and none that fits); trim and drift benches
   * - R7
     - A NAND on en cuts a runt pulse when en falls in a high phase, and the level shifter's latch can keep a high state across a power-down.
     - Moderate
     - An nfet clears the level shifter's latch while the regulator is off, so clk_ls starts low. nap_ctrl closes the kit's latch-based clock gate in a low phase and drops reg_en only after the gate has closed and its flops are clear. tap and code change only while en is low, as the datasheet states.
     - startup bench at every corner, taps 0 and 7, with en falling at 2.0 us (clk_phase, the shortest phase at 45% of the period or more); nap_ctrl's testbench (logic_bench)
   * - R8
     - A pass device sized for one ring leaves saturation with two rings at slow_cold and tap 7.
     - Moderate
     - The pass device is a pfet_01v8 of 420/0.35 um that mirrors a diode on its gate (B5). At 600 uA, 1.62 V and tap 7 at slow_cold it leaves saturation, its gate falls to 0.43 V and the rail sits 5.8 mV low (regulator block deck with a 600 uA load). The two-ring rows come later.
     - regulator design decks in benches/blocks; two-ring mode on the pending list
   * - S1
     - nap_ctrl has no reset. With en tied high through the supply ramp, its flops wake in any state, so clk can stay dead or be ungated while the rail rises.
     - Serious
     - nap_ctrl takes por_n, which clears every flop asynchronously. Since B3 it also holds the regulator off under reset, so the ring starts at the release and the gate stays closed until the count after it.
     - powerup bench at every corner (startup_por, clk_phase_por); reset test in Icarus (logic_reset); planted fault ctrl_running_sync_clear
   * - N1
     - The regulator's phase margin falls under 50 degrees below about 50 uA of load (36 degrees at 20 uA and 16 degrees at 5 uA, design deck at typical and tap 0). The running ring never draws less than 54 uA, but the regulator is on before the ring starts.
     - Moderate
     - None yet. Start-up settles within 0.9 us at every corner and both end taps. A mode with the regulator on and the ring stopped needs its own review.
     - startup bench at every corner and both taps
   * - C1
     - Neither end of the code range had slack, and drawing the core changes every node's capacitance (fast_hot trimmed at code 15, slow_cold's code 0 over 40 samples had its lowest at 202.0 MHz).
     - Serious
     - Each node's bank is drawn beside its own stage with the same routing on all five nodes and the node on the top plates. The extracted wiring is 30.0 to 30.8 fF a node against the 8 fF estimate. The upper MIM unit grew to 2 x 2.5 um and the ring stage to 2.52/5.04 um. Code 0 at slow_cold is 210.2 MHz mean, 2.17 MHz sigma and 204.8 MHz lowest over 40 samples (+2.4%, sample 22 of the mismatch bench in the ``.ci/run`` of the README), and code 15 at fast_hot is 191.4 MHz (-4.3%), with code 14 at 196.6 MHz.
     - core_range row of nap_core at every corner; mismatch_code0 and clock_trimmed on the extracted core; margins in the README
   * - C2
     - The trim table held tt, ss and ff only, so a die from a skewed process would run far from its own temperature-independent rail.
     - Moderate
     - trim/taps.csv covers tt, ss, ff, sf and fs, from sweeps of the extracted core. sf needs tap 7 (1.346 V) and fs tap 2 (1.094 V). The README gives how production picks a die's row.
     - drift bench at sf and fs with their own taps, run once outside CI (doc/crossings.md)
   * - K2
     - nap_ctrl's clock gate (dlclkp_1) replaces the NAND in front of clkbuf. Its output stage rises through an hvt pfet, so the duty cycle at slow_cold fell from 47.75% to 46.08%.
     - Moderate
     - clkbuf's input inverter has a 1.6 um pull-down and a minimum pull-up, which brings slow_cold back to 47.8% (doc/failures.md).
     - trim bench at every corner (duty_cycle)
   * - K1
     - No fixed ready count serves every setting of the start-up row. At fast_hot and tap 7 (334 MHz at code 8) the clock needs 107 edges to come within 1%, while at slow_cold and tap 0 (70 MHz) only 107 edges fit in 2 us.
     - Moderate
     - nap_ctrl counts 80 cycles and opens the gate at edge 83. That is 23 edges after the slowest trimmed setting has settled, and 1.65 us after en at slow_cold and tap 0. At fast_hot and tap 7, a setting trim never selects, ready comes 72 ns before the clock is within 1%. The datasheet says that ready means within 1% at trimmed settings.
     - startup bench at every corner, taps 0 and 7 (startup); doc/nap_ctrl.md
   * - B3
     - With en tied high, reg_en = en | running keeps the level shifter's clear off through the supply ramp, and the kit clock gate's latch has no reset. If the level shifter's latch and the gate's latch wake high, clk is high before por_n is released.
     - Serious
     - reg_en = por_n & (en | running), taken from a latch that por_n clears. While por_n is low the regulator is off, the level shifter's clear holds clk_ls low and each gate's latch is transparent to its cleared enable, so clk stays low. The ring now starts at the release, which lengthens the power-up figure.
     - reset test in Icarus, four wake-up states with en low and high, reg_en low under por_n (logic_bench, logic_reset); nap_ctrl's testbench, no ring edge and no gclk pulse under por_n with en high (logic_bench); power-up bench (startup_por, clk_phase_por)
   * - B4
     - The flow timed clk_ls at 4.5 ns, but the start-up rows run the ring at 334 MHz (fast_hot, tap 7, code 8) and code 0 at tap 7 runs faster.
     - Serious
     - The fastest clk_ls at fast_hot is 443.9 MHz with a 1.022 ns high phase (tap 7, code 0, fastest bench). The SDC now times clk_ls at 2.25 ns with that high phase, the same 0.1 ns uncertainty and 5% derate. There the full-rate Gray counter missed setup by 1.9 ns at the slow library. The count now advances on every second edge through a kit clock gate, its paths to the other flops are checked over two cycles because half masks them, run is registered, busy and the latch's input are small kit gates, and synthesis maps with the slow view. The 80 ring cycles, the Gray count and the gate sequence are kept. Setup slack is 0 at slow (the reg_en latch borrows, 0.045 ns at the pin) and 0.38 ns at fast, hold slack 0.08 ns. An ff die at -40 C runs tap 7 and code 0 at 491.5 MHz, beyond the timed clock. The trim table never sets tap 7 on ff, and the datasheet says so.
     - flow bench at 2.25 ns (flow_routing, flow_setup, flow_hold); fastest bench of ``make review`` at fast_hot, and once with ``--at temp=-40``; nap_ctrl's testbench on the RTL and on the routed netlist (logic_bench)
   * - L1
     - tap and code may change only while en is low, yet en may be tied high, and the datasheet did not say how a system loads the trim from its fuses.
     - Minor
     - The datasheet's pins table and enable sequence say to load tap and code before por_n is released, or with en low. With B3 nothing runs while por_n is low, so both work.
     - reset test and testbench, no ring edge under por_n with en high (logic_bench)
   * - L2
     - Figures without their runs. The datasheet said that the trim bench searches at 27 C, but it searches at the corner's own temperature (200.07 MHz at slow_cold is a -40 C figure). C1 quoted +3.3% for the lowest code 0 at slow_cold where its run gives +2.4%. nap_ctrl's 11.8 uA and the edge table behind the count of 80 came from no committed run.
     - Minor
     - The datasheet says which bench trims at which temperature, and C1 carries the run's 204.8 MHz. The ctrl_idle and edges benches of ``make review`` print nap_ctrl's idle current and the edge table at the three corners, and doc/nap_ctrl.md names them. The ctrl_idle deck on the full-rate netlist, run once by hand, gives 11.7 uA at typical, so the old figure stood.
     - ``make review`` (ctrl_idle, edges), run once outside CI
   * - L3
     - At every stop reg_en fell about 0.5 ns after a rising edge of clk_ls, and the level shifter's clear cut that high phase to 1.04 ns at typical (fastest bench's sweep). The clock gate kept it off clk, but the flops on clk_ls saw it. The slow library asks for up to 0.76 ns of high phase at their clock edges.
     - Moderate
     - reg_en now comes from a latch that is open while clk_ls is low, so it falls only in a low phase. It must fall at least 0.2 ns before the next rising edge for the clear to hold that edge away (fastest bench at typical and fast_hot), and the SDC times its fall 0.3 ns before the edge.
     - nap_ctrl's testbench, reg_en falling in a high phase of clk_ls (logic_bench); flow bench (flow_setup); fastest bench of ``make review``
   * - L4
     - Magic's extraction log repeated "Error while reading cell flat" about 450 times.
     - Minor
     - Every device cell from Magic's generators carries an abutment box, written to the GDS as a prBoundary shape, so the flattened cell that the extraction reads redefined its boundary once for each device. layout/nap_core.tcl drops the boxes before it writes the GDS. The log is clean and the extracted netlist is unchanged.
     - ``signoff extract signoff/nap_core.toml nap_core``; DRC and LVS of signoff/nap_core.toml
   * - B1
     - The trim step was too coarse for the headline. The code steps are 4.5 to 5.3% at the low codes, so a die that falls between two codes trims to half a step, and its trim error and drift add. On the model 22% of the slow_cold dies trimmed over 2% before the fine bank (doc/sweeps.md).
     - Serious
     - A 4-bit fine bank on its own pins. Each fine bit sits on one ring node of five, the two low bits as small series pairs and the two high bits as single switched units, so steps of 0.2 to 0.41% come from units near the kit's smallest. On the extracted core the largest step between neighbouring settings is 0.41% at slow_cold, and the fine full scale covers every code step at every corner. The code search runs at fine 0 and the fine search at the faster of the two codes that bracket 200 MHz. The 40 slow_cold mismatch samples trim within 0.20% (``make sample-trims``). On the model's population across the process range 86% of the dies hold 2% from -40 to 85 C with the nearest corner's tap, and every die does with the tap nearest its own temperature-independent rail (doc/sweeps.md), so the case stays open for the production tap rule.
     - trim bench at every corner (trim_step); drift bench at every corner (drift_total); model bench (model_total_worst); ``make sample-trims``; population run of ``make sweeps``; core_range of nap_core; mismatch bench at fine 0 (mismatch_code0, mismatch_code15)
   * - B2
     - One ``.ci/run`` took 46 to 50 minutes on 8 cores, and a clean clone run on a shared machine passed the 40-minute time-out of one start-up run and ended in SIGNOFF FAIL after 90 minutes and 365 CPU-minutes. The routed nap_ctrl's 770 transistors made twelve runs cost 6 to 17 minutes each.
     - Serious
     - The startup, powerup and current benches co-simulate nap_ctrl's inner cells in Icarus through ngspice's d_cosim and keep the ten cells at the analog pins as kit transistors. The cosim bench checks the co-simulated ready time against the whole routed nap_ctrl as transistors. Settled runs start from trim/settled.csv, and the short configuration runs beside the long one. The bank has one switch per bit and node, 20 in place of 75, which took the extracted core from 116 to 61 transistors. Each planted fault reruns a short bench, the rails deck and the loop bench for the regulator's faults. The clean-clone run of f8708b8 took 15.5 minutes and 96.0 CPU-minutes, inside the 30 minutes and 200 CPU-minutes that CI must fit, so the case is closed. doc/failures.md gives what else was tried.
     - cosim bench at typical (cosim_ready); CI time and the five dearest benches in the README
   * - B5
     - The rail did not follow the supply. A 1 us ramp of vdd from 1.62 to 1.98 V held the rail 14.7 mV high and moved clk 2.8%, and a 100 mV step in 10 ns moved the rail 76 to 81 mV and clk 14 to 17% for about 116 ns. The Miller capacitor tied the pass gate to the rail above the loop's dominant pole.
     - Serious
     - The pass gate sits on a pfet diode to vdd, driven by an nfet from a symmetrical OTA whose output is referred to vss, so the pass device's Vsg does not see vdd. The compensation current enters the OTA's nfet mirror, and 10.9 pF of MIM and 40 pF of nfet gate hold the rail through the first nanoseconds of a step (doc/failures.md gives the drives that did not work). The supply current grew by about 42 uA.
     - ramp bench (supply_ramp) and step bench (supply_step) at every corner; loop bench's worst rejection at taps 0 and 7 (supply_rejection, at most -15 dB), which catches the planted fault regulator_damping_to_vdd
   * - D1
     - The rail overshot 32 mV at its own start, so clk_ls peaked 7 to 24% over its final frequency, clk's first periods after ready ran 4.6% fast at fast_hot and tap 7, and nap_ctrl was timed at the settled clock, not at that peak.
     - Moderate
     - The reference reaches the OTA through 25 kOhm and 2 pF, emptied while the regulator is off, so the rail rises with it. With 2 pF and 20 kOhm on the driver gate the rail overshoots its final value by under 0.1 mV at tap 7 and by up to 21 mV at tap 0, which has died away by ready (regulator block deck with the ring's load law, three corners), and the fastest bench's start run at fast_hot, tap 7 and code 0 peaked within 0.1% of its settled clk_ls on the first sizing of this regulator, which the flow's constraint covers. No clk period after ready lies more than 0.75% from the final one at taps 0 and 7 of every corner.
     - startup bench at every corner, taps 0 and 7 (after_ready, startup); fastest bench of ``make review`` (start_peak_mhz)
   * - D2
     - A por_n pulse while clk runs cuts the clk high phase in progress through clkbuf's NAND.
     - Moderate
     - Kept, and stated in the datasheet's pin table: por_n stops clk at once and may cut its high phase, so it must also reset the logic that clk drives, and en stops the clock cleanly. The power-up case with no clk edge before the release stays closed.
     - powerup bench, a 3 ns por_n pulse inside a settled clk high phase (por_cut_phase_pct, no row; clk_before_por)
   * - D3
     - The flow's worst setup slack at the slow library read 0.000 ns, because the enable latch borrows time, and only the worst slack was reported.
     - Minor
     - The flow bench reports the time that reg_en's latch borrows and the slack of the path after it from the same timing sessions (doc/nap_ctrl.md).
     - flow bench (latch_borrow_ns, after_latch_slack_ns, no row)
   * - D4
     - A settled start could be read at a turn of the regulator's ringing, where the rail stands still, and the table predated the circuit it started.
     - Moderate
     - The settle test holds every regulator state node still across the window, the integrating driver gate to 5 uV. The table carries a stamp of its circuit, and a run of another circuit ignores it. ``make settled-check`` runs the supply bench from the table and from the table offset and fails when a figure moves by more than 0.01%.
     - tests/test_bench.py; ``make settled-check``, recorded in doc/failures.md
