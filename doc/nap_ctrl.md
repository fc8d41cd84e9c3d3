# nap_ctrl, the enable controller

nap_ctrl sits between the pins and the analog blocks. It turns the regulator on as soon as en rises, holds clk low while the rail and the ring settle, and then passes the ring's clock through the kit's latch-based clock gate, which opens and closes only in a low phase of clk_ls. When en falls it closes the gate first and turns the regulator off after it, in a low phase of clk_ls. While por_n is low the regulator stays off. The logic is rtl/nap_ctrl.sv, built from the kit's sky130_fd_sc_hd cells through the stock OpenROAD flow and powered from vdd. Its only clock is clk_ls, the level shifter's 1.8 V output, which runs while reg_en is high and the rail is up. While reg_en is low the level shifter's clear holds clk_ls low.

## Ports

| Port | Direction | Function |
|---|---|---|
| en | input | pin, asynchronous, high starts the clock |
| por_n | input | power-on reset, low clears every flop and latch asynchronously and holds reg_en low. It stops clk at once and may cut its high phase short, so it must also reset the logic that clk drives. It is a reset, not a way to stop the clock, which en does cleanly |
| clk_ls | input | ring clock from the level shifter, about 200 MHz, up to 444 MHz at the fastest setting |
| reg_en | output | enables the regulator and the level shifter, high while por_n and en are high and until the flops are clear, falls only in a low phase of clk_ls |
| gclk | output | gated clk_ls into clkbuf |
| ready | output | high while gclk runs |

## State

| Register | Clock | Function |
|---|---|---|
| en_meta, en_sync | clk_ls | two-flop synchroniser of en |
| run | clk_ls | the count must advance or be cleared |
| half | clk_ls | high for the clk_ls cycle after each count edge |
| armed | clk_ls | the count belongs to the present high period of en_sync |
| count_gate (dlclkp_1) | clk_ls | passes clk_ls to count_clk at count edges, while run is high and half low |
| count[5:0] | count_clk | ready count, Gray coded, 0 to 39, one step for two ring cycles |
| done | clk_ls | drives ready, set two edges after the count ends, cleared once en_sync falls |
| running | clk_ls | keeps reg_en high after en falls until every flop is back at its reset value |
| enable_latch (dlrtn_1) | clk_ls low | reg_en, passes en or running while clk_ls is low |
| clock_gate (dlclkp_1) | clk_ls | passes clk_ls to gclk while done and en_sync are high |

reg_en comes from a latch that is open while clk_ls is low, with en ORed with running at its input. The level shifter's clear holds clk_ls low whenever reg_en is low, so the latch is open whenever the ring is off, and reg_en rises with en at once. reg_en falls only when the latch opens or is already open, so always in a low phase of clk_ls, and the clear takes hold before the next rising edge (see The stop pulse). por_n clears the latch, so the regulator stays off under reset, whatever state the level shifter's latch and the gate latches woke in. The clear then holds clk_ls low, and each gate's latch is transparent to its cleared enable, so clk stays low.

The count advances on every second edge of clk_ls, because the fastest clk_ls leaves no room at the slow corner for a Gray increment within one cycle (see Flow). run says that the count must advance or be cleared, and step (run and not half) marks a count edge. The kit's clock gate passes the clk_ls pulse to the counter at that edge only, and half is high for the cycle that follows. Every flop on clk_ls reads the count only in a term with half low, so the count has two clk_ls cycles to settle, and the timer checks those paths over two cycles. The count is Gray coded because the first ring edges arrive while the rail ramps and can be poor. A poor edge then moves at most one bit, and the count at worst loses a step. armed clears whenever en_sync is low at an edge, and the count advances only while armed or from zero and clears otherwise, so a drop of en that en_sync holds for a single cycle between two count edges still restarts the count.

## Start

We count edges as the rising edges of clk_ls after en rises.

- en rises and reg_en follows at once through the open latch. The ring's first edge comes 0.22 to 0.49 us later, depending on the corner.
- Edge 1 sets en_meta. Edge 2 sets en_sync, and running is set at the same edge. Edge 3 sets run and armed.
- The count edges are edges 4, 6 and so on. Edge 80 brings the count to 39.
- Edge 82 sets done, and with it ready. It is the last edge that count_clk carries, and the count holds at 39.
- The gate opens in the low phase after edge 82, and edge 83 is the first pulse on gclk.

That is the count of a full-rate counter that runs from edge 3, 80 ring cycles from the synchroniser to ready. In steady state count_clk is stopped and nothing toggles but the clock pins of the seven flops on clk_ls, the latch, the two gates and gclk. With clk_ls at 200 MHz and 5 fF on gclk, the routed nap_ctrl draws 20.4 uA from vdd at typical, 17.6 uA at slow_cold and 24.7 uA at fast_hot (ctrl_idle bench of `make review`, nap_ctrl alone with its clock pins driven by a kit-sized inverter). The same bench on the routed netlist of the full-rate counter (commit 8949462, run once by hand) gives 11.7 uA at typical. The flops of the half-rate count and the latch, all clocked while clk runs, cost the difference.

## Stop

- en falls. en_sync falls at the second edge after it (edge k), and gate_enable falls with it.
- The gate takes the low enable in the low phase after edge k, so edge k + 1 is the first edge that gclk does not carry. ready falls at edge k + 1, and run is set.
- The count gate passes edge k + 2, which clears the count.
- running falls at edge k + 4, once the count reads zero and run and half are low. The latch passes it on in the low phase after that edge, and reg_en falls about six cycles after en.

The ring therefore stops with every flop at its reset value and with each flop's input equal to its output. reg_en falls early in a low phase, well before the 0.2 ns ahead of the next rising edge that the clear needs to hold clk_ls low. A stop in the middle of a count takes one edge more.

## Special cases

- en falls before the first edge. running is still low and the latch is open, so reg_en falls with en.
- en falls after exactly one edge. If en falls in the high phase, reg_en falls in the low phase that follows. en_meta may stay set, and the next start then sets ready one edge early (edge 81), but the count still runs from zero. If an edge reaches nap_ctrl before the clear holds clk_ls low and sets en_sync, it sets running too, reg_en rises again in the next low phase and the ring runs until the flops are clear.
- en falls while the count runs. The gate never opened. reg_en stays high until the count has been cleared, so a later start counts from zero.
- en rises again during the stop, or drops for a cycle or more while the clock runs. reg_en never falls while en is high. ready drops once en_sync has seen en low, and the count restarts from zero. ready then comes 82 to 84 edges after en rises again, later when the clearing edge is still to come.
- por_n falls. reg_en falls at once, every flop and the latch clear, and ready falls. clkbuf's third stage is a NAND with por_n, so clk falls at once, and the clear takes clk_ls low as well. A clk high phase in progress is therefore cut short. We keep this, because por_n is a reset. Any logic that clk drives must take por_n as its reset too, and a system that only wants to stop the clock pulls en low, which closes the gate in a low phase (see por_n while clk runs).
- por_n rises. clk_ls is held low, because reg_en was low, so no flop sees a clock edge near the release. reg_en rises with en after the release, so en may be tied high through the supply ramp, and the count runs from the ring's first edge after the release.

## por_n while clk runs

The power-up bench checks a por_n pulse while clk runs. Its first run, with the level shifter's latch and the clock gate's latch waking high, runs on from the release until clk has run 25 periods past ready, as before, and its figures are taken up to that point. The control block then measures the next clk high phase from the run's own edges and pulls por_n low for 3 ns, starting a tenth of the way into the high phase that follows. The pulse is placed early in the phase because the phase that remains is the pulse's start plus the delay from por_n to clk. The run ends five clk periods after por_n returns. The bench fails unless por_n falls inside a clk high phase, clk falls before por_n returns and stays low to the end, ready falls while por_n is low and stays low, and clk_ls runs on. ready's return after a whole count from reset is the logic bench's case of por_n while running, on the RTL. The clean-clone run of a45a2e2 also waited for it in the co-simulated run and saw it after 82 clk_ls edges at each corner, which cost a quarter of the bench's CPU. It prints por_cut_phase_pct, the shortest clk phase from the pulse to the end of the run, in percent of the settled period. The figure has no limit.

The figures below come from one `signoff sim signoff/nap_ring.toml powerup --corner typical` of the circuit committed here, with the extracted nap_core, the regulator, tapdec and clkbuf as schematics and the routed nap_ctrl co-simulated.

| Figure at typical | Value |
|---|---|
| por_n falling to clk falling | 0.848 ns |
| powerup.por_cut_phase_pct, the cut clk high phase | 24.28% of the 5.10 ns period, 1.24 ns |
| clk_ls edges from the return of por_n to ready | 82 |
| time simulated in the first run | 1973 ns, against 1504 ns without the pulse |
| CPU time of the whole bench | 568 s, against 357 s without the pulse |

An earlier run of the same bench started the pulse 40% into the high phase and left 38.98% (1.99 ns), so the figure follows the pulse's place in the phase, and a pulse just after a rising edge leaves about the 0.85 ns delay alone. The CPU times come from a machine shared with other runs, and the same bench took 454 s in that earlier run. Most of the added time is the count of 82 edges after the pulse, which the check needs. The figures before the pulse (settle_us 0.774326 us, min_phase_pct 49.065%) agree with a run of the bench without the pulse (0.774325 us, 49.073%) within 0.6 ps of edge time, because the pulse's series source changes ngspice's time steps.

## The stop pulse

Before reg_en came from the latch, it was en ORed with running, and running fell just after a rising edge of clk_ls. At every stop reg_en therefore fell about 0.5 ns after a rising edge at typical (the flop and the OR in the kit's typical Liberty), and the clear cut that high phase of clk_ls short. The clock gate kept the pulse off clk, but the flops on clk_ls saw it. The fastest bench sweeps the time at which reg_en falls against the next rising edge of clk_ls, with the whole circuit at tap 7 and code 0. reg_en falling 0.5 ns after the edge leaves a high phase of 1.04 ns at typical and 0.88 ns at fast_hot.

| Cell | Minimum high phase, ss_n40C_1v60 |
|---|---|
| dfrtp_1, dfrtp_2 | 0.34 and 0.36 ns at a 10 ps clock edge, up to 0.76 ns at the clock edges that the timer finds at the routed block's flops |
| dlclkp_1, dlclkp_4 | none, only a low phase of 0.27 and 0.29 ns |

The pulse was within a factor of 1.4 of the flops' minimum at the slow library, so we removed it. The 1.02 ns high phase of the fastest clk_ls meets that minimum with 0.13 ns to spare. reg_en now falls in a low phase. The same sweep shows how long before the next rising edge it must fall for the clear to hold that edge away: 0.2 ns at typical and at fast_hot, where 0.1 ns leaves a runt of 0.38 and 0.22 ns. The SDC asks for 0.3 ns, and the slow library meets it with 0.045 ns to spare.

## The count

The start-up row of the specification allows 2 us from en until clk stays within 1% of its final frequency, at code 8 and taps 0 and 7 at every corner. The gate should open once clk is already within 1%, so that ready means a settled clock, and early enough that the row keeps a margin. The edges bench of `make review` runs the whole circuit from en rising with clk_ls saved, at the row's two taps at code 8 and at each corner's trimmed setting (the table tap and the code that its own search keeps). nap_ctrl is the idle stand-in of the frequency benches there, which drives reg_en from en as the open latch does, so the table shows the ring and not the count.

| Setting | Frequency (MHz) | First edge (us) | Edges until within 1% | Edge 83 (us) |
|---|---|---|---|---|
| typical, tap 4, code 7 | 203.1 | 0.34 | 60 | 0.764 |
| slow_cold, tap 5, code 1 | 200.2 | 0.48 | 53 | 0.906 |
| fast_hot, tap 2, code 13 | 201.4 | 0.22 | 56 | 0.646 |
| typical, tap 0, code 8 | 123.9 | 0.34 | 32 | 0.993 |
| typical, tap 7, code 8 | 250.5 | 0.34 | 80 | 0.710 |
| slow_cold, tap 0, code 8 | 69.6 | 0.49 | 15 | 1.647 |
| slow_cold, tap 7, code 8 | 182.1 | 0.48 | 51 | 0.966 |
| fast_hot, tap 0, code 8 | 191.7 | 0.22 | 50 | 0.651 |
| fast_hot, tap 7, code 8 | 333.6 | 0.22 | 107 | 0.518 |

The bench took 21 minutes of CPU at typical, 34 at slow_cold and 15 at fast_hot. Its figures agree within rounding with the hand runs of the start-up deck that first set the count.

No fixed count serves every row setting. fast_hot at tap 7 needs 107 edges, while slow_cold at tap 0 has only 107 edges within 2 us. We count 80 cycles, so the gate opens at edge 83. That is 23 edges after the slowest trimmed setting has settled, and the row's slowest setting (slow_cold, tap 0) sees the gate open at 1.65 us. At fast_hot and tap 7, a frequency 67% above the target that trim never selects, ready comes 24 edges (72 ns) before the clock is within 1%, and the row's figure there remains the ring's own 0.59 us.

## Flow

flow/config.mk takes the RTL through the kit's stock OpenROAD flow on sky130hd. benches/flow.py runs it from an empty build/flow, times the routed block and checks the SPICE view.

| Setting | Value |
|---|---|
| clock | clk_ls at 2.25 ns with a 1.02 ns high phase, the fastest clk_ls of any tap and code at fast_hot |
| count clock | generated from clk_ls at count_gate's output, every second high phase |
| exceptions | paths from the count to flops on clk_ls over two cycles, because half masks them |
| corners | slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C), the kit's slowest and fastest views |
| derate | 5% early and late, 0.1 ns clock uncertainty |
| port delays | en and por_n 0.5 ns after the clock, ready 0.5 ns before it, reg_en's fall 0.3 ns before it |
| synthesis | mapped with the slow view |
| margins | 0.1 ns of hold and setup in repair, after clock tree synthesis |
| clock tree | none, the level shifter and the count gate drive the clock pins directly |
| ports | not buffered, since they face other blocks of nap_ring and a buffer on gclk would skew its duty |

The fastest clk_ls comes from the fastest bench at fast_hot (ff, 1.98 V, 85 C, res and cap low): 443.9 MHz at tap 7 and code 0, with a 1.022 ns high phase, against 313.0 MHz at the table's tap 2. The SDC keeps that high phase, because the latch opens on the falling edge. That is the settled clock. With the soft start of the new regulator the start runs no faster (see The fastest clk_ls during the start).

The timing figures come from an OpenSTA session of our own on the routed block, one corner at a time, with the committed SDC and the flow's extraction, so they do not depend on how the flow rewrites the SDC between its steps. The flow's own final report mixes the two corners on the generated count clock (at the fast corner it takes the count gate's delay with the slow corner's clock edge) and lists hold violations there that one corner at a time does not show. At the slow corner the worst setup slack reads 0, because enable_latch borrows time. The path from running reaches the latch's D pin after the latch has opened on the falling edge of clk_ls, and OpenSTA then reports a slack of exactly 0 into the latch and moves the rest of the check to the path that starts at the latch and ends at the reg_en pin. The flow bench reports both from the same sessions (one corner at a time, committed SDC, the flow's extraction):

| Figure | slow | fast |
|---|---|---|
| flow.latch_borrow_ns, time borrowed by enable_latch | 0.287 | 0 |
| flow.after_latch_slack_ns, setup slack from enable_latch to reg_en | 0.045 | 0.590 |

The borrowed time is OpenSTA's actual time borrow, measured from the opening edge less the 0.1 ns clock uncertainty, so 0.187 ns of it lies past the nominal falling edge. The bench prints the largest borrow and the smallest slack after the latch over the two corners. The path after the latch carries the 0.3 ns that reg_en's fall must lead the next rising edge (The stop pulse), so its slack, and not the 0 of the worst setup slack, is the margin of the stop at the fastest clk_ls.

The counter ran at full rate before. At 2.25 ns its Gray increment missed setup by 1.9 ns at the slow corner, and the paths from the count gate's delayed clock to the other flops by more than 1 ns. Counting at half rate, a registered run, busy and the latch's input written as small kit gates, and synthesis with the slow view (the typical view led it to four-input ORs that take 1.2 to 1.9 ns at slow) closed it.

spice/make_nap_ctrl.py writes spice/nap_ctrl.spice from the routed Verilog, with vdd on VPWR and VPB and vss on VGND and VNB. Fill and tap cells hold no devices and are left out, after a check against the routed DEF that nothing else is. The frequency benches start the whole circuit with the rail up and the gate open, where only the clock gate switches, so they replace nap_ctrl by that gate cell, drive reg_en and ready from en through kit buffers and put the other clock pins on clk_ls as a capacitor. The startup, powerup and current benches run the routed netlist.

### The fastest clk_ls during the start

A rail that overshoots at its start runs the ring faster for a while before it settles. The fastest bench therefore also starts the circuit from en at tap 7 and code 0, with nap_ctrl as its idle stand-in (reg_en from en), and runs until the mean of the last 20 periods of clk_ls lies within 0.5% of the settled run. It prints start_peak_mhz, the shortest rise-to-rise period of clk_ls from en on as a frequency, and start_peak_over_pct, its excess over f_ls_mhz. The clock constraint must hold for every clk_ls period that nap_ctrl sees while en is high, so start_peak_mhz at fast_hot sets it, with the shortest high phase of the same run.

| Figure, tap 7 and code 0 | fast_hot | typical |
|---|---|---|
| first regulator, fastest.f_ls_mhz, settled | 444.0 MHz (2.252 ns) | 342.2 MHz (2.922 ns) |
| first regulator, fastest.start_peak_mhz | 476.7 MHz (2.098 ns) | 376.7 MHz (2.655 ns) |
| first regulator, rail peak against the settled rail | 1.4145 V against 1.3489 V | 1.4229 V against 1.3484 V |
| soft start, fastest.f_ls_mhz, settled | 442.3 MHz (2.261 ns) | 341.1 MHz (2.932 ns) |
| soft start, fastest.start_peak_mhz | 442.6 MHz (2.260 ns) | 341.4 MHz (2.929 ns) |
| soft start, fastest.start_peak_over_pct | 0.06% | 0.07% |

The first three rows come from `signoff sim signoff/nap_ring.toml fastest` at each corner on the first regulator, the last three from the same bench on the first sizing of the soft-start regulator (commit 3fcb5e9), with the extracted nap_core and the regulator, tapdec and clkbuf as schematics. The bench was not rerun on the final sizing, whose start at tap 7 overshoots by under 0.1 mV in the regulator's block deck. The start peak now lies within 0.1% of the settled clock. Its 2.260 ns period is longer than the SDC's 2.25 ns, and the settled high phase there is 1.024 ns against the SDC's 1.02 ns, so the constraint covers the start.

### Settings the logic serves

The logic is timed for clk_ls up to 444 MHz with a high phase of 1.02 ns or more. That covers every tap and code at fast_hot, the start included, and every trimmed setting. Colder, an ff die runs faster at the upper taps: at 1.98 V and -40 C, tap 7 and code 0 give 491.5 MHz (fastest bench with `--at temp=-40`, run once), while the table's tap 2 gives 318.0 MHz. The trim table never sets tap 7 on an ff die, but such a die at -40 C must not be run at tap 7 and the lowest codes.

## What the benches check

benches/logic.py runs both testbenches in Icarus on the RTL, with the kit's Verilog models of the cells that the RTL names (the gates, the latch and the busy and enable gates). It fails when Icarus is missing, a testbench does not compile or finish, or a figure is not printed. With `--design` it runs them on a netlist instead, such as the routed build/flow/results/sky130hd/nap_ctrl/base/6_final.v, where the kit's models give each cell 0.1 ns from input to output.

- rtl/tb/nap_ctrl_tb.sv places nap_ctrl in rtl/tb/ring_model.sv, a behavioural ring that starts 150 ns after reg_en rises, settles from a 12 ns to a 5 ns period over 40 cycles, and keeps running for 20 ns after reg_en falls. It counts failures of reg_en following en within 0.5 ns, reg_en low while por_n is low, reg_en falling only in a low phase of clk_ls, no gclk pulse while ready or reg_en is low, no gclk pulse shorter than the clk_ls high phase, the gate blocking an edge before reg_en falls, reg_en falling with en before any edge and within seven edges of en otherwise, ready after exactly 82 edges on a clean start and after 81 or more on a restart, and every clk_ls pulse passed while ready. The cases are a start and stop in a high and a low phase, en falling before any edge and after one edge, en falling during the count, en low across one edge while counting and while ready, a short low pulse on en, en rising during the stop, por_n while running and while stopped with en high, runts while the rail ramps, and a fast ring at 47% duty and a slow one at 49%.
- rtl/tb/nap_ctrl_reset_tb.sv starts four copies with every flop unknown and por_n low, with en low or high and the ring stopped or already running. It counts each output that is unknown at any time from 10 ns after por_n falls, which leaves time for a low phase to clear the gate latches, through a start and a stop. That is logic.reset_unknowns. It also counts each copy whose reg_en is not low while por_n is low, which adds to logic.failures.

benches/flow.py prints flow.route_violations (detailed routing DRC errors and antenna violations), flow.setup_slack_ns and flow.hold_slack_ns (the worst over slow and fast), flow.latch_borrow_ns and flow.after_latch_slack_ns. It fails when the committed spice/nap_ctrl.spice differs from what the generator writes from the routed netlist, or when a session's reports into and out of enable_latch cannot be read.

The figures below come from `make logic` and `make flow` of the RTL committed here. The two latch rows come from `signoff sim signoff/nap_ring.toml flow` of the same RTL, whose other figures matched.

| Figure | Value |
|---|---|
| logic.failures | 0 |
| logic.reset_unknowns | 0 |
| flow.route_violations | 0 |
| flow.setup_slack_ns | 0 (slow, the latch's borrowing), 0.382 (fast) |
| flow.hold_slack_ns | 0.082 (fast), 0.464 (slow) |
| flow.latch_borrow_ns | 0.287 (slow), 0 (fast) |
| flow.after_latch_slack_ns | 0.045 (slow), 0.590 (fast) |
| kit cells | 81 (13 flops, 1 latch, 2 clock gates), 932 transistors, 880 um2 placed with the tap cells |
| die | 61.2 x 61.2 um |
