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
     - The ring is budgeted at the mid code, and nap_ctrl stops its counter's clock with a second kit clock gate once ready is high. Its synchroniser, its running flop and both gates stay clocked, so the routed nap_ctrl draws 11.8 uA at 200 MHz and typical (10.2 to 13.8 uA at the three corners) against the plan's 3 uA. The whole circuit draws 343.3 uA at typical at the trimmed code, with the extracted core, tap 4 and the routed nap_ctrl.
     - current bench at typical after ready, with the routed nap_ctrl (supply_current)
   * - R3
     - About 160 whole-circuit transients from enable make one CI pass take about an hour.
     - Serious
     - Frequency benches start from the settled state and run 0.2 to 0.5 us, with nap_ctrl idle (its clock gate cell only). Code searches run in one ngspice session through its shared library. One settled transient costs 75 CPU seconds per simulated microsecond at typical with the extracted core, against the plan's 40. The routed nap_ctrl has 770 transistors, not 500, and made a 2.5 us start-up run take 19 minutes alone on a core. With KLU and 50 ps steps it took 11 minutes, with the same settle time within 0.2 ns. In the ``.ci/run`` of the README one start-up run took 6.4 to 16.8 minutes with 8 runs on 8 cores, and the whole ``.ci/run`` 45.9 minutes, over the 30 minutes aimed at. The case stays open for CI time.
     - cpu bench at typical; CI wall time in the README
   * - R4
     - A cap-high MIM unit makes the first trim step over 4% at slow_cold, so half a step can exceed the 2% row.
     - Serious
     - Every step is an identical pair of MIM units with the switch across the lower one, so C0 follows the MIM corner. This does not close the case. On the drawn core the upper unit is 2 x 2.5 um to hold the code range against the wiring (see C1), and the first step is 5.3% at slow_cold and 4.5% at fast_hot. The three corners trim within 0.03 to 1.49% at codes 7, 1 and 13, but a die midway between two low codes would trim to about 2.6%. A finer least significant step needs a fifth bit, which changes the pins. The case stays open.
     - range bench at slow_cold and fast_hot (step0_pct, range_ratio); trim bench at every corner (clock_trimmed); mismatch bench (mismatch_code0, mismatch_code15)
   * - R5
     - Two MIM units in series leave a middle node with no DC path, so every operating point is singular.
     - Moderate
     - The pair structure of R4 gives the middle node the switch's drain. The operating point of the whole circuit converges with the rail at 1.1499 V and an open pair's middle node at 0 V.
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
     - The pass device is a pfet_01v8 of 200/0.15 um. It stays saturated at 600 uA, 1.62 V and a 1.35 V rail at slow_cold (Vdsat 0.12 V against 0.27 V across it). The two-ring rows come later.
     - regulator design decks in benches/blocks; two-ring mode on the pending list
   * - S1
     - nap_ctrl has no reset. With en tied high through the supply ramp, its flops wake in any state, so clk can stay dead or be ungated while the rail rises.
     - Serious
     - nap_ctrl takes por_n, which clears every flop asynchronously. reg_en follows en under reset, so the regulator may start during the ramp, while the gate stays closed until the count after the release.
     - powerup bench at every corner (startup_por, clk_phase_por); reset test in Icarus (logic_reset); planted fault ctrl_running_sync_clear
   * - N1
     - The regulator's phase margin falls under 50 degrees below about 50 uA of load (36 degrees at 20 uA and 16 degrees at 5 uA, design deck at typical and tap 0). The running ring never draws less than 54 uA, but the regulator is on before the ring starts.
     - Moderate
     - None yet. Start-up settles within 0.9 us at every corner and both end taps. A mode with the regulator on and the ring stopped needs its own review.
     - startup bench at every corner and both taps
   * - C1
     - Neither end of the code range had slack, and drawing the core changes every node's capacitance (fast_hot trimmed at code 15, slow_cold's code 0 over 40 samples had its lowest at 202.0 MHz).
     - Serious
     - Each node's bank is drawn beside its own stage with the same routing on all five nodes and the node on the top plates. The extracted wiring is 30.0 to 30.8 fF a node against the 8 fF estimate. The upper MIM unit grew to 2 x 2.5 um and the ring stage to 2.52/5.04 um. Code 0 at slow_cold is 211.1 MHz mean, 2.15 MHz sigma and 206.6 MHz lowest over 40 samples (+3.3%), and code 15 at fast_hot is 191.4 MHz (-4.3%), with code 14 at 196.6 MHz.
     - core_range row of nap_core at every corner; mismatch_code0 and clock_trimmed on the extracted core; margins in the README
   * - C2
     - The trim table held tt, ss and ff only, so a die from a skewed process would run far from its own temperature-independent rail.
     - Moderate
     - trim/taps.csv covers tt, ss, ff, sf and fs, from sweeps of the extracted core. sf needs tap 7 (1.346 V) and fs tap 2 (1.094 V). The README gives how production picks a die's row.
     - drift bench at sf and fs with their own taps, run once outside CI (doc/crossings.md)
   * - D1
     - nap_ctrl's clock gate (dlclkp_1) replaces the NAND in front of clkbuf. Its output stage rises through an hvt pfet, so the duty cycle at slow_cold fell from 47.75% to 46.08%.
     - Moderate
     - clkbuf's input inverter has a 1.6 um pull-down and a minimum pull-up, which brings slow_cold back to 47.8% (doc/failures.md).
     - trim bench at every corner (duty_cycle)
   * - K1
     - No fixed ready count serves every setting of the start-up row. At fast_hot and tap 7 (334 MHz at code 8) the clock needs 107 edges to come within 1%, while at slow_cold and tap 0 (70 MHz) only 107 edges fit in 2 us.
     - Moderate
     - nap_ctrl counts 80 cycles and opens the gate at edge 83. That is 23 edges after the slowest trimmed setting has settled, and 1.65 us after en at slow_cold and tap 0. At fast_hot and tap 7, a setting trim never selects, ready comes 72 ns before the clock is within 1%. The datasheet says that ready means within 1% at trimmed settings.
     - startup bench at every corner, taps 0 and 7 (startup); doc/nap_ctrl.md
