# nap_ctrl, the enable controller

nap_ctrl sits between the pins and the analog blocks. It turns the regulator on as soon as en rises, holds clk low while the rail and the ring settle, and then passes the ring's clock through the kit's latch-based clock gate, which opens and closes only in a low phase of clk_ls. When en falls it closes the gate first and turns the regulator off after it. The logic is rtl/nap_ctrl.sv, built from the kit's sky130_fd_sc_hd cells through the stock OpenROAD flow and powered from vdd. Its only clock is clk_ls, the level shifter's 1.8 V output, which runs while reg_en is high and the rail is up.

## Ports

| Port | Direction | Function |
|---|---|---|
| en | input | pin, asynchronous, high starts the clock |
| por_n | input | power-on reset, low clears every flop asynchronously |
| clk_ls | input | ring clock from the level shifter, about 200 MHz |
| reg_en | output | enables the regulator and the level shifter, high while en is high and until the flops are clear |
| gclk | output | gated clk_ls into clkbuf |
| ready | output | high while gclk runs |

## State

| Register | Clock | Function |
|---|---|---|
| en_meta, en_sync | clk_ls | two-flop synchroniser of en |
| running | clk_ls | keeps reg_en high after en falls until every flop is back at its reset value |
| count[6:0] | count_clk | ready count, Gray coded, 0 to 79 |
| ready | count_clk | set when the count ends, cleared once en_sync falls |
| count_gate (dlclkp_4) | clk_ls | runs count_clk while the count runs or must be cleared |
| clock_gate (dlclkp_1) | clk_ls | passes clk_ls to gclk while ready and en_sync are high |

reg_en is en ORed with running, so it rises with en and needs no clock. The count is Gray coded because the first ring edges arrive while the rail ramps and can be poor. A poor edge then moves at most one bit, and the count at worst loses a step. Both gates are the kit's integrated clock gates, whose latch is transparent while clk_ls is low, so gclk and count_clk always carry whole high phases of clk_ls.

## Start

We count edges as the rising edges of clk_ls after en rises.

- en rises and reg_en follows at once. The ring's first edge comes 0.22 to 0.49 us later, depending on the corner.
- Edge 1 sets en_meta. Edge 2 sets en_sync, and running is set at the same edge.
- count_clk runs from edge 3. Edge 82 sets ready and stops count_clk.
- The gate opens in the low phase after edge 82, and edge 83 is the first pulse on gclk.

In steady state count_clk is stopped and nothing toggles but the clock pins of en_meta, en_sync and running, the two gates and gclk. Started in that state at 200 MHz with 5 fF on gclk, the routed nap_ctrl draws 11.8 uA from vdd at typical, 10.2 uA at slow_cold and 13.8 uA at fast_hot.

## Stop

- en falls. en_sync falls at the second edge after it (edge k).
- The gate takes the low en_sync in the low phase after edge k, so edge k + 1 is the first edge that gclk does not carry.
- count_clk runs at edge k + 1 to clear the count and ready.
- running falls at edge k + 2, once the count reads zero, and reg_en falls with it, about three cycles after en.

The ring therefore stops with every flop at its reset value and with each flop's input equal to its output. The last edges while the rail decays change nothing.

## Special cases

- en falls before the first edge. running is still low, so reg_en falls with en.
- en falls after exactly one edge. reg_en falls with en and en_meta may stay set. The next start then sets ready one edge early (edge 81), but the count still runs from zero. If a late edge of the decaying ring sets en_sync, it sets running too, reg_en rises again and the ring runs until the flops are clear.
- en falls while the count runs. The gate never opened. reg_en stays high until the count has been cleared, so a later start counts from zero.
- en rises again during the stop, or drops for a cycle or more while the clock runs. reg_en never falls while en is high. ready drops once en_sync has seen en low, and the count restarts from zero.
- por_n falls. Every flop clears at once and ready falls. The gate latches have no reset and take the low enable in the next low phase of clk_ls, so a high phase already on gclk completes. reg_en follows en under por_n, which is why en may be tied high through the supply ramp.
- por_n rises. The release is asynchronous to clk_ls, but only en_meta has an input that differs from its reset value, and en_meta is a synchroniser stage.

por_n falling within the gate latch's setup time before a rising edge of clk_ls can leave that latch metastable and shorten one pulse on gclk. por_n is a power-on reset, so we accept this.

## The count

The start-up row of the specification allows 2 us from en until clk stays within 1% of its final frequency, at code 8 and taps 0 and 7 at every corner. The gate should open once clk is already within 1%, so that ready means a settled clock, and early enough that the row keeps a margin. We ran the start-up deck with clk_ls saved at the row's six settings and at each corner's trimmed setting (the table tap and the code that the trim bench keeps).

| Setting | Frequency (MHz) | First edge (us) | Edges until within 1% | Edge 83 (us) |
|---|---|---|---|---|
| typical, tap 4, code 7 | 203.1 | 0.34 | 60 | 0.764 |
| slow_cold, tap 5, code 1 | 200.2 | 0.48 | 53 | 0.906 |
| fast_hot, tap 2, code 13 | 201.4 | 0.22 | 56 | 0.646 |
| typical, tap 0, code 8 | 123.9 | 0.34 | 32 | 0.993 |
| typical, tap 7, code 8 | 250.6 | 0.34 | 80 | 0.710 |
| slow_cold, tap 0, code 8 | 69.7 | 0.49 | 15 | 1.646 |
| slow_cold, tap 7, code 8 | 182.1 | 0.48 | 51 | 0.965 |
| fast_hot, tap 0, code 8 | 191.7 | 0.22 | 50 | 0.650 |
| fast_hot, tap 7, code 8 | 333.6 | 0.22 | 107 | 0.518 |

No fixed count serves every row setting. fast_hot at tap 7 needs 107 edges, while slow_cold at tap 0 has only 107 edges within 2 us. We count 80 cycles, so the gate opens at edge 83. That is 23 edges after the slowest trimmed setting has settled, and the row's slowest setting (slow_cold, tap 0) sees the gate open at 1.65 us. At fast_hot and tap 7, a frequency 67% above the target that trim never selects, ready comes 24 edges (72 ns) before the clock is within 1%, and the row's figure there remains the ring's own 0.59 us.

## Flow

flow/config.mk takes the RTL through the kit's stock OpenROAD flow on sky130hd. benches/flow.py runs it from an empty build/flow, times the routed block and checks the SPICE view.

| Setting | Value |
|---|---|
| clock | clk_ls at 4.5 ns, shorter than both phases of a ring trimmed 2% fast at 47% duty |
| corners | slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C), the kit's slowest and fastest views |
| derate | 5% early and late |
| margins | 0.1 ns of hold and setup in repair, after clock tree synthesis |
| clock tree | none, the level shifter drives the dozen clock pins directly |
| ports | not buffered, since they face other blocks of nap_ring and a buffer on gclk would skew its duty |

The flow leaves the clock unbuffered on purpose. Its tree builder balanced the gated branches with ten clkbuf_8 delay buffers on clk_ls, which would toggle at 200 MHz for as long as the clock runs.

The timing figures come from an OpenSTA session of our own on the routed block, one corner at a time, with the committed SDC and the flow's extraction, so they do not depend on how the flow rewrites the SDC between its steps.

spice/make_nap_ctrl.py writes spice/nap_ctrl.spice from the routed Verilog, with vdd on VPWR and VPB and vss on VGND and VNB. Fill and tap cells hold no devices and are left out, after a check against the routed DEF that nothing else is. The frequency benches start the whole circuit with the rail up and the gate open, where only the clock gate switches, so they replace nap_ctrl by that gate cell, drive reg_en and ready from en through kit buffers and put the other clock pins on clk_ls as 10.2 fF. The startup, powerup and current benches run this routed netlist.

## What the benches check

benches/logic.py runs both testbenches in Icarus on the RTL, with the kit's Verilog models of the clock gate. It fails when Icarus is missing, a testbench does not compile or finish, or a figure is not printed. With `--design` it runs them on a netlist instead, such as the routed build/flow/results/sky130hd/nap_ctrl/base/6_final.v, where the kit's models give each flop 0.1 ns from clock to output.

- rtl/tb/nap_ctrl_tb.sv places nap_ctrl in rtl/tb/ring_model.sv, a behavioural ring that starts 150 ns after reg_en rises, settles from a 12 ns to a 5 ns period over 40 cycles, and keeps running for 20 ns after reg_en falls. It counts failures of reg_en following en at once, no gclk pulse while ready or reg_en is low, no gclk pulse shorter than the clk_ls high phase, the gate blocking an edge before reg_en falls, reg_en falling with en before any edge, ready after exactly 82 edges on a clean start, and every clk_ls pulse passed while ready. The cases are a start and stop in a high and a low phase, en falling before any edge and after one edge, en falling during the count, a short low pulse on en, en rising during the stop, por_n while running and while stopped with en high, runts while the rail ramps, and a fast ring at 47% duty and a slow one at 49%. The figure is logic.failures.
- rtl/tb/nap_ctrl_reset_tb.sv starts four copies with every flop unknown and por_n low, with en low or high and the ring stopped or already running. It counts each output that is unknown at any time from 10 ns after por_n falls, which leaves time for a low phase to clear the gate latches, through a start and a stop. The figure is logic.reset_unknowns.

benches/flow.py prints flow.route_violations (detailed routing DRC errors and antenna violations), flow.setup_slack_ns and flow.hold_slack_ns (the worst over slow and fast). It fails when the committed spice/nap_ctrl.spice differs from what the generator writes from the routed netlist.

The figures below come from `make logic` and `make flow`, and the `.ci/run` named in the README gave the same.

| Figure | Value |
|---|---|
| logic.failures | 0 |
| logic.reset_unknowns | 0 |
| flow.route_violations | 0 |
| flow.setup_slack_ns | 0.476 (slow) |
| flow.hold_slack_ns | 0.122 (fast) |
| kit cells | 67 (11 flops, 2 clock gates), 770 transistors, 693 um2 |
| die | 55.5 x 55.5 um |
