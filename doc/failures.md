# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs.

## Ring on regular-threshold devices had no usable temperature-independent rail

An nfet_01v8 and pfet_01v8 ring (L = 0.15 um) rose in frequency with temperature at every rail up to 1.5 V at tt, so its temperature-independent rail lay near 1.8 V, far above the 1.00 to 1.35 V the divider can set.
The cause is the regular pfet's threshold, which keeps the ring in the threshold-dominated region up to a high rail.
We moved the ring to nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt (L = 0.35 um, the shortest the kit models). The rail sweep of the ring block now crosses at 1.09 V (ff), 1.16 V (tt) and 1.25 V (ss).

## Level shifter held clk high too long

With the output inverter on the latch node that the ring node pulls down, clk_ls rose one gate after n0 but fell three gates after it (rail inverter, the other input, then the weak pfet pull-up), so the duty cycle at clk_ls was 54 to 56%.
We now take the output from the other latch node through two inverters, the first with a low threshold so that it answers early to the pfet's slow rise, and shortened the cross-coupled pfets to 0.2 um. Duty at clk_ls was then 46 to 47%, and 45.9% at clk at fast_hot, too near the 45% limit. Every stage of clkbuf now favours the path to a rising clk, which lengthens the high phase by about 110 ps. Duty at clk is 48.2 to 51.8% at the three corners.

## Ring oversized from a miscounted hand measurement

An early hand script counted 10 periods between the 4th and 16th rising edges, so it read every frequency 20% low and the ring was sized at nfet 2.3 um and pfet 4.6 um. The whole-circuit trim bench then found 238 MHz at code 15 at fast_hot, with no code near 200 MHz.
We resized the ring to 1.9 um and 3.8 um from the bench's own measurement, which is the product code in napring/measure.py and has tests against known signals.

## Code range and trim step cannot both meet the plan's budget

With every step the same pair of minimum MIM units, the off-state pairs form C0, so the relative range is f(0)/f(15) = 1 + 15 x (first step). The process spread between the temperature-independent rails of ss and ff (about 1.19 in frequency) and the MIM corners (about 1.3 more) need a range near 1.6 at fast_hot, which forces a first step of about 4.8% at slow_cold, against the 3.6% budget.
This is not fixed in the first circuit. The ring is sized so that slow_cold trims at code 0 and fast_hot at code 15, both inside 2%, with little margin at either end. A larger bank or a segmented step would fix it and changes the architecture.

## Code 0 below 200 MHz in 8 of 40 mismatch samples at slow_cold

The first full run gave a code-0 frequency of 202.9 MHz mean and 3.3 MHz sigma over the 40 samples, and 8 fell below 200 MHz. Across the samples the frequency followed the rail at 465 MHz/V, and the rail's sigma was 6.2 mV. That left only 1.6 MHz of sigma to the ring and bank, so the regulator's offset was the cause. Its input pair was nfet_01v8_lvt 2/2 um.
In regulator runs alone (30 seeds at slow_cold), an 8/4 um pair and a 16/6 um mirror took the rail sigma from 8.1 mV to 3.3 mV. The 0.35 um divider units then mattered, and 0.69 um units at the same area of poly took the sigma from 4.5 mV to 3.3 mV. With the ring sped up by 2% (nfet 1.96 um, pfet 3.92 um) every sample held, the lowest at 206.1 MHz, but code 15 at fast_hot rose to 204.2 MHz, a 2.09% trim error. We settled on nfet 1.92 um and pfet 3.84 um, where the lowest of the 40 samples is 202.0 MHz and fast_hot trims to 200.2 MHz at code 15. Both ends of the code range are used up (see the entry on the code range above).

## Phase margin lost to the larger input pair

The 8/4 um pair puts about 100 fF on the feedback node, and with the 100 kOhm upper leg its pole fell near 14 MHz. The phase margin at slow_cold and tap 0 dropped from 65.6 to 46.1 degrees.
We cut the divider to a quarter of its resistance (25 kOhm upper leg, 1.1 to 4.5 times the old current, still under 20 uA) and raised the Miller capacitor from 0.73 to 1.0 pF, which lowers the crossover from 5.1 to 4.2 MHz. The margin is now 60.3 degrees or more at the three corners and both end taps.

## Pass device too small for its gate range

The plan sized the pass device at a W/L of about 60 for a normal threshold. The pfet_01v8 threshold is near 1.0 V at slow_cold, so 600 uA (two rings) at a 1.35 V rail needed a gate below the lowest level the OTA output reaches.
The pass device is now 200/0.15 um in 40 fingers. At 600 uA, 1.62 V and tap 7 at slow_cold its gate sits at 0.56 V and its Vdsat is 0.12 V against 0.27 V across it.

## Line regulation over 2 mV at the fast corner

The first OTA (pair 4/1 um, regular-threshold mirror at 0.5 um) let the rail move 2.4 to 2.6 mV from 1.62 to 1.98 V at ff, -40 and 27 C, tap 7.
A longer pair and an lvt mirror raised the loop gain. The worst case in the regulator's design decks was then 1.39 mV, before the input pair was enlarged for matching. With the present regulator the supply bench's worst frequency shift is 0.20% against the 0.5% row.

## Start-up slowed by the Miller capacitor

With the plan's 1.5 pF, the 5 uA tail took 1.07 us to slew the pass gate at slow_cold and tap 7.
We first cut the capacitor to 0.73 pF with an 8 kOhm nulling resistor. The larger input pair later needed 1.0 pF for phase margin, and the start-up is now within 0.9 us at every corner, inside the 2 us row.

## Drawn core carried six times the estimated wiring

The first drawing of nap_core put about 52 fF of wiring on every ring node against the 8 fF estimate of the schematic. The node ran on met4 buses over the met3 vss strips of the lower units, the ring tracks were padded to one length of 66 um, and every pair added 1.2 fF from the node to its middle node and 2.7 fF from the middle node to vss and the code lines. On the extraction the code range at fast_hot fell from 1.61 to 1.445 (core bench on a bench rail), code 0 at slow_cold came to 149 MHz and code 15 at fast_hot to 150.5 MHz, so no ring size could trim both corners.
We redrew the banks with the units turned a quarter, so the top plates of a row join in met4 and each slice needs one node drop. The code lines now run under the lower units' vss plates, the switches sit between each pair's units and the tracks keep their natural lengths. This cut the wiring to about 30 fF a node, 17 fF of it load that does not switch with the code, and the range at fast_hot rose to 1.52. Code 0 at slow_cold was then only 1.4% above code 15 at fast_hot, against the 6% or more that the mismatch and trim margins need.

## Upper MIM unit enlarged to regain the code range

A pair of equal units switches half a unit, while its off state adds another half unit to C0. With 17 fF of fixed wiring a node the relative step was too small for the spread between slow_cold and fast_hot.
We made the upper unit of every pair 2 x 2.5 um and kept the lower unit at the minimum 2 x 2 um. The step grows by about 30% and the off state by about 12%. On the extraction the range at fast_hot is 1.64, and code 0 at slow_cold lies 10% above code 15 at fast_hot. The ring stage grew from 1.92/3.84 um to 2.52/5.04 um to bring the frequency back to 200 MHz, which puts slow_cold's code 0 at +5.6% (mean of 40 samples, +3.3% for the lowest) and fast_hot's code 15 at -4.3% from 200 MHz. The first step grew with the range, to 5.3% at slow_cold and 4.5% at fast_hot (range bench). A die whose frequency falls midway between two low codes would trim to about 2.6%, so the trim error at a corner depends on where its frequency falls between codes (0.03 to 1.49% at the three sign-off corners). This is the trim-step case of the design review and stays open.

## Duty lost to the clock gate

With nap_ctrl's clock gate (sky130_fd_sc_hd__dlclkp_1) in front of clkbuf, in place of the NAND on en, the duty cycle at slow_cold fell from 47.75% to 46.08% (trim bench, typical 47.61%, fast_hot 47.15%). The gate's output stage rises through an hvt pfet, so at slow_cold gclk's rise lags its fall and the high phase shrinks.
We gave clkbuf's new input inverter a 1.6 um pull-down and a minimum pull-up, so the following taper starts the high phase earlier. The trim bench then gave 48.04% at slow_cold, 48.88% at typical and 47.99% at fast_hot. With nap_ctrl's other clock pins on clk_ls as 10.2 fF, the `.ci/run` of the README gives 47.82%, 49.01% and 48.10%.

## Ready count cannot serve both ends of the start-up settings

The plan set ready after enough ring cycles for the rail to settle to 0.5%. The start-up row runs at code 8 and taps 0 and 7 at every corner, where the ring runs from 70 MHz (slow_cold, tap 0) to 334 MHz (fast_hot, tap 7). The fast end needs 107 edges to come within 1% and the slow end has only 107 edges within the row's 2 us, so no count fits both.
We count 80 cycles (gate open at edge 83), which covers every trimmed setting with 23 edges to spare and opens at 1.65 us at slow_cold and tap 0. At fast_hot and tap 7 ready comes 72 ns early. The datasheet limits ready's meaning to trimmed settings.

## nap_ctrl missed the fastest clk_ls by 1.9 ns at the slow library

With the SDC at the fastest clk_ls (2.25 ns, tap 7 and code 0 at fast_hot), the full-rate Gray counter missed setup by 1.9 ns at the slow library, the paths from the count gate's delayed clock to running and to the gate enables by more than 1 ns, and the new reg_en latch path by 0.5 ns. Synthesis maps with the typical view, where a four-input OR looks cheap, and chose ORs and muxes that take 1.2 to 1.9 ns at slow.
The count now steps on every second edge through a kit clock gate, and the count's paths to the clk_ls flops are timed over two cycles because half masks them. run is registered so that the count gate's enable is one gate deep, busy and the latch's input are written as NOR and NAND kit cells, and synthesis maps with the slow view. A first half-rate counter clocked from a divider flop had 1.2 ns of clock latency at slow and failed hold from en_sync, so the count clock comes from the kit's clock gate instead. The tree builder crashed on the generated count clock while clk_ls was skipped, so both nets are skipped. Setup slack is now 0 at slow, where the reg_en latch borrows 0.19 ns, and hold slack 0.08 ns.

## A one-cycle drop of en did not restart the half-rate count

With the count stepping on every second edge, en_sync low for a single cycle could fall between two count edges, so the count carried on from its old value and ready came back two edges later (nap_ctrl's testbench, en low across one edge while ready).
armed clears whenever en_sync is low and is set again only with the count at zero, and the count advances only while armed or from zero. ready now comes 82 to 84 edges after en returns.

## Control flops' clock gate cost more timing than it saved

To win back the idle current that the half-rate count adds (20.4 uA at typical against 11.7 uA, ctrl_idle bench), we put run, half and done behind a third clock gate. Its enable needs en_sync against done and the count's state, and the gate's own delay landed on the paths to running and the output gate, which then missed setup by 0.1 to 0.3 ns at the slow library. We left those flops on clk_ls.

## Clock before the reset release from the latches' wake state

nap_ctrl set reg_en to en or running, so with en tied high the regulator and the level shifter ran through the supply ramp while por_n held the flops clear. The clock gate's latch has no reset and the level shifter's latch wakes on either side. The power-up bench now starts each of the four wake states of the two latches from .ic. With both latches waking high, clk rose before por_n at every corner (one edge). At typical it rose 442 ns into the ramp and stayed high for 200 ns, until the first low phase of clk_ls closed the gate (powerup bench, co-simulated nap_ctrl).
The fix makes reg_en the AND of por_n with en or running. While por_n is low the regulator is off and the level shifter's clear holds clk_ls low, so the gate's latch takes its cleared enable and clk stays low. With that change routed by the stock flow, the bench counted no edge in any of the four states at typical and slow_cold. At fast_hot one edge remains in the state with both latches high: the clear loses to the latch until vdd passes about 0.58 V, so clk_ls is high from 0.29 V and clk rises at 0.59 V for 25 ns. Both nap_ctrl's latch on reg_en and a plain AND gave this edge, in the co-simulated and the all-transistor netlists.
clkbuf's third stage is now a NAND with por_n. Under reset its pull-down has an nfet that is off and its pull-up a pfet that is on, so s2 is high and clk low at any vdd, with no ratio to win. The series nfet is three times the stage's own, and that one grew from 2.4 to 3.2 um, so the stack pulls down as the old inverter did. The power-up bench then counted no edge at fast_hot in any wake state, and the trim bench gave 48.15% duty at slow_cold against 47.82% before.

## Drift and mismatch windows taken before the rail settled

The drift bench ran every temperature for 350 ns from the rail, pass gate and Miller node it had kept at 27 C, and measured the last 20 periods. At 85 C and typical the pass gate has to rise by 136 mV, so the rail first overshoots by about 94 mV, then dips 2 mV below its final value, and in the window it still sat about 1 mV low. The 85 C frequency read 0.12% slow and the drift row 0.639%, where the same run carried on to 1 us gives 0.514% (20 ps steps). The mismatch bench had the same fault at code 0, which it ran for 300 ns from a guessed pass gate 234 mV off. It read 0.24 to 0.27% fast (sample 1 gave 211.34 MHz, and 210.84 MHz once carried on to 800 ns).
Every settled run now starts from the settled state of its own supply, temperature, code and mismatch sample (trim/settled.csv, written by `make settled`), and runs on until the two halves of its 20-period window agree within 0.01% and the rail moves less than 50 uV between them. A table that no longer fits the circuit costs time but never a figure. At 40 ps steps the drift at typical is now 0.528%, and code 0 of the slowest sample 204.25 MHz against 204.76 MHz before.

The rail alone could still pass a window taken during the regulator's ringing. In an earlier supply run at typical and 27 C, not repeated here, a start from the table offset by +15 mV of rail, -30 mV of pass gate and Miller node and +3% of frequency took its 1.62 V window at 224 ns, at the bottom of the rail's undershoot (1.198303 V against 1.198965 V settled). It read 195.979 MHz against 196.25 MHz, so shift_pct read 0.007% against 0.132% from the table. Every settled window must now also hold the pass gate within 5 uV and the Miller node within 50 uV between its halves, because the OTA integrates the rail's error into the pass gate, which moves fastest where the rail turns. `make settled-check` runs the supply bench at typical from the table and from the table offset as above (every further state node by -30 mV), and fails when a figure differs by more than 0.01%. Its run on the committed regulator (extracted core, schematic regulator, 40 ps steps), from the table that `make settled` rewrote for this circuit, gave the figures below in 137 s of CPU. That table holds the nominal states of the three corners. Its 40 mismatch samples were not rerun, so a sample starts from the nominal slow_cold state with its 150 ns lead until the next `make settled`.

| Figure | From the table | From the offset table | Difference |
|---|---|---|---|
| frequency at 1.62 V | 196.2440 MHz | 196.2469 MHz | +0.0015% |
| frequency at 1.98 V | 195.9815 MHz | 195.9880 MHz | +0.0033% |
| shift_pct | 0.1338% | 0.1319% | -0.0018 points |

Both table starts passed at their first window, 3 + 22 periods in. Both offset starts ran on to 424 ns. On this regulator the offset start does not stop at a turn: the halves test refused the windows at 124 and 224 ns, and the pass gate test the one at 324 ns (+8.0 and +8.4 uV). A run of the same check from the earlier table, with every state node held only to 50 uV, took that window and differed by +0.0091% at 1.62 V and +0.0089% at 1.98 V.

The new regulator integrates the rail's error into its driver gate oa, so oa now takes the tight limit and the pass gate 50 uV. `make settled` was rerun for it, 40 mismatch samples included. The same check at typical on the committed regulator, from that table, gave the figures below in 272 s of CPU (`make settled-check`, extracted core, schematic regulator, 40 ps steps).

| Figure | From the table | From the offset table | Difference |
|---|---|---|---|
| frequency at 1.62 V | 195.6632 MHz | 195.6728 MHz | +0.0049% |
| frequency at 1.98 V | 195.3815 MHz | 195.3909 MHz | +0.0048% |
| shift_pct | 0.14396% | 0.14406% | +0.0001 points |

That run held oa to 5 uV. The table starts ran on once each, to 228 ns, because oa still moved 11 to 12 uV across the first window, and the offset starts ran on to 624 ns, the last window refused for oa alone (8.8 uV). In the first clean-clone run on this regulator nearly every table start of every settled bench ran on once in the same way, which pushed the co-simulated runs late and the run past 30 minutes. oa now takes 20 uV, which the check's late windows show moving about a fifth as much as the rail. This check was not rerun at 20 uV.

To save CPU the window then went to ten periods, with every state node's limit halved (rail, pass gate and Miller node 25 uV, oa 10 uV) so that it bounds the same rate of move, and runs on in 25 ns steps. The same check gave the figures below in 197 s of CPU (`make settled-check` on commit 1e571f9 before KLU went into the settled decks, which changes no figure). Both table starts ran on once, to 102 ns, and the offset starts to 474 and 450 ns.

| Figure | From the table | From the offset table | Difference |
|---|---|---|---|
| frequency at 1.62 V | 195.661 MHz | 195.667 MHz | +0.0030% |
| frequency at 1.98 V | 195.383 MHz | 195.388 MHz | +0.0024% |
| shift_pct | 0.14192% | 0.14252% | +0.0006 points |

## Co-simulated runs whose logic had no ports

Every co-simulated run in some run folders printed ngspice's warning of mismatched co-simulator port counts (10 inputs against 0) and ran with the logic unconnected. The cosim bench then failed on the logic's known flag, and a power-up run went on to its 4 us limit before its measure failed. The same deck passed in other folders. The cause was the length of the vvp file's absolute path in the d_cosim model: 66, 67 and 68 characters failed every time, while 18, 26, 61, 69, 70, 74 and 78 worked, so CI would have passed or failed by where the clone lies.
The model now names the vvp file relative to the run folder, where ngspice runs, so its length is fixed. cosim.run ends a run at once when ngspice warns of missing ports, and fails it.

## Rail that followed the supply through the Miller capacitor

The first regulator drove the pass gate straight from a five-transistor OTA, with the Miller capacitor from the pass gate to the rail. Above the dominant pole that capacitor holds the pass gate to the rail instead of to vdd, so every change of vdd reaches the pass device's Vsg. Its rejection with the ring's load line was -31 dB at 100 kHz, -11 dB at 1 MHz and -0.7 dB at 10 MHz (block deck at typical, tap 4). A 1 us ramp of vdd from 1.62 to 1.98 V held the rail 15 mV high, and a 100 mV step in 10 ns moved it 77 to 81 mV. A capacitor from vdd to the pass gate, a larger decoupling capacitor, more OTA current and other Miller and zero values each left a hump between 0 and -8 dB from 3 to 30 MHz.
We tried three pass-gate drives before the one we kept, each at the three corners and taps 0 and 7 in the block decks of build/design (not committed):

- An nfet driver into a pfet diode that the pass device mirrors, behind the same OTA. The rejection stayed under -27 dB at every frequency, but the OTA's output follows vdd at DC while the nfet driver is referred to vss, so the DC rejection was only -42 dB (0.8 mV of rail for 100 mV of vdd, 0.5% over the supply range). With a symmetrical OTA, whose output is referred to vss, the DC rejection reached -79 dB. In both the Miller capacitor closes a positive loop, because oa to rail does not invert through the driver and the diode, and a start from enable latched into a 500 ns relaxation between 0.5 and 1.8 V.
- A pfet driver from vdd into an nfet mirror, so that oa to rail inverts. The Miller loop was stable, but the driver's gate is then held to the rail while its source is vdd, and the rejection rose to +1 dB at 6 MHz.
- A pfet driver from the rail, so that its Vsg is quiet at every frequency. It cannot start, because the driver has no headroom while the rail is low, and at slow_cold the rail stayed at 0.27 V.

The regulator now feeds its compensation current into the symmetrical OTA's nfet mirror (nm), which is referred to vss like the nfet driver, so the driver gate is not tied to the rail. A 2 pF capacitor with 20 kOhm from oa to vss damps the peak that the pass gate's diode pole and the rail pole give near 12 MHz, and slows oa enough at enable that the rail does not run away from its soft start. With 1 pF there the rail overshot by up to 280 mV at enable.
The first sizing that met the ramp, step and start rows (1.2 pF of compensation, 20 pF of gate decoupling, pass device 600/0.5 um) raised the period jitter estimate to 5.2 ps at fast_hot, over the 5 ps stretch limit, from 2.0 ps. Its rail noise was 587 uV against about 200 uV, and most of it lay between 1 and 10 MHz, above the loop's crossover, where the nfet mirror's noise current reaches the driver gate. More supply current in the OTA made it worse, because the faster loop peaked more. A shorter pass device (420/0.35 um, with half the gate to charge), the shortest Miller resistor, 1.5 pF of compensation and 40 pF of gate decoupling bring it to 468 uV and 4.2 ps (jitter bench at fast_hot).
In the block decks with the ring's load law (taps 0 and 7, three corners) the ramp now moves the rail 0.9 to 2.7 mV and the step 3.5 to 6.5 mV, against 15 and 81 mV before. The start overshoots by up to 21 mV at tap 0 (fast_hot), which has died away by ready, and by under 0.1 mV at tap 7.
The price is a slower loop (crossover 1.3 to 2 MHz against 2.5 to 4.2 MHz), about 42 uA more supply current, and a rail offset sigma of 3.6 mV against 1.5 mV over 30 regulator samples at slow_cold and tap 0, from the larger currents in the nfet mirror and its bias. x7, x8 and the bias sources grew to 256 and 64 um2 to bring it there from 5.4 mV.

## Supply step at slow_cold set by the output path

With the new regulator the 100 mV step in 10 ns moves the rail by under 5 mV at slow_cold, yet the step bench found a clk period 2.32% short there, over the 2% row (up from 1.62 V, code 8, 148 MHz, 80 ps steps). That period ends 9 ns after the step starts, inside the supply's edge. The rail's 4.9 mV accounts for about 1.1% of it through the ring (0.23%/mV at slow_cold, from the mismatch runs). The rest, about 80 ps, is the level shifter's output stage and clkbuf, which run on vdd and whose delay at 1.62 V and -40 C falls with vdd while the step rises inside one 6.7 ns period. That share is an estimate from the two figures, not a separate run. The other cases at slow_cold gave 0.97 to 1.23%. The old regulator moved the rail by 76 to 81 mV and clk by 14 to 19%, and the first sizing of the new one gave 1.94% at typical. In the clean-clone run of 219ff39, with each case a run of its own, the same case gave 2.38%, its worst period 2.38% long and ending 11.5 ns after the return edge began, where vdd falls back and the output path slows. The two edges give about the same deviation, and which one is worst depends on where in the period each falls. In the clean-clone run of f8708b8, with the bank of one switch a bit, the same case gave 2.25%, its worst period ending 8.9 ns after the first edge. The row stays pending with its best figure at slow_cold. Closing it needs both a rail that moves less (more decoupling or a faster loop, each of which cost phase margin or noise here) and an output path whose delay depends less on vdd, which changes the level shifter and clkbuf.

## One switch a bit first cost 3.3% at code 0

To cut the bank's 75 unit switches to one per bit and node, the first drawing kept the common-centroid pattern and took each pair's middle node on met1 to a met2 track of its bit under the lower units' vss plates, with a met1 spine per bit to a switch between the middle rows. The middle nets then carried 2.1, 4.2, 3.0 and 2.8 fF a pair to vss for bits 0 to 3, against 1.4 to 1.8 fF before, and bit 1, whose two pairs sat at opposite corners, the most. With every switch off that wiring sits beside the lower unit, so the off state of every node grew, and the tuning bench at slow_cold read 203.2 MHz at code 0 against 210.0 MHz, while code 15 stayed at 118.9 MHz. The code 0 margin of the slowest mismatch sample was 1.6%.

The pairs of a bit now sit together (bit 3 in the two columns left of the node drop, bit 2 and then bits 1 and 0 with the dummy on the right), and the upper units of a bit share their bottom plates through narrow met3 straps, so no middle net needs a track. Bits 0 to 2 have their switch beside one of their upper units with the drain straight on its plate contact, and only bit 3 keeps a spine. The middle nets carry 1.5 to 2.0 fF a pair to vss, and the same tuning run read 212.2 MHz at code 0 and 119.1 MHz at code 15, with all sixteen codes in order. The common centroid went because the trim takes out gradients between bits, as long as the codes stay monotonic.

## Trim table generator stopped at sf

After the bank's redraw `make taps` failed at sf: the code 8 runs at -40 and 85 C no longer crossed between 1.00 and 1.35 V, because their crossing had moved to about 1.351 V, just past the top rail (the model's own rail stayed at 1.340 V). The nearest tap is still 7, so trim/make_taps.py now extrapolates a crossing from the end segment when it lies up to half a tap beyond the end rails, and still fails beyond that. Unit tests cover both ends and the case a whole tap past the top.

## Fine bank bits 6% too heavy at first

The first drawing of the fine bank took the sizes of the schematic study (fine 0 a 2 x 2 um unit over 3 x 3 um, fine 1 2 x 2.4 over 2 x 2 um, fine 2 one 2 x 2.7 um unit, fine 3 one 3.3 x 3.3 um unit). Two units that share a middle net can be at most 2.5 um long at the bank's 4.04 um pitch (capm.2b and capm.11), so fine 3 became two 2 x 2.5 um units and fine 0's lower unit a 2 x 2 and a 2 x 2.5 um unit in parallel. With the extracted wiring every bit then came out about 6% heavier than the study, and the largest step between neighbouring settings was 0.477% at slow_cold and code 0 (fine 5 to 6), too near the 0.5% row. Shrinking all four bits (2 x 1.9, 2 x 2.2, 2 x 2.35 and two 2 x 2.3 um upper units) gave weights of 1 : 2.00 : 3.99 : 7.87 and a largest step of 0.414% at slow_cold, 0.378% at typical and 0.343% at fast_hot.

The fine bank's off state costs about 2.5% at code 0, which the slowest mismatch sample's 2.8% margin could not spare, so the code bank's upper units went from 2 x 2.5 to 2 x 2.4 um. On the extracted core at slow_cold code 0 then runs at 210.8 MHz at fine 0, against 213.5 MHz before the fine bank, and code 15 at 121.6 MHz against 119.8 MHz.

## Nearest corner's tap misses dies between the corners

With the fine bank every sign-off corner trims within 0.07% and holds 2% from -40 to 85 C, but the model's population across the process range (doc/sweeps.md) keeps only 86.2% of its dies within 2% when each takes the tap of its nearest corner's row. The temperature-independent rail follows the nfet more than the pfet and moves by five taps between sf and ff, so a die near a class boundary sits far from its own point and drifts by 1.5 to 4.1%, and an sf-classed die near ff runs out of the code range at tap 7 (worst 10.8%). With the tap nearest each die's own point every die holds 2% and the worst is 1.49%. The fix is a tap measured on the die (code 8 at 27 and 85 C at the candidate taps, as the README's trim section allows where a hot insertion exists), which is not built, so the case stands on the pending list.

## CI over its budget

The clean-clone `.ci/run` of a45a2e2 took 41.6 minutes and 258.8 CPU-minutes on 8 cores, against the 30 minutes and 200 CPU-minutes that CI must fit. Every bench costs about the same per simulated nanosecond of the whole circuit, because ngspice spends about 70% of each time point loading the models of some 240 transistors (one mismatch deck with `.options acct`), and the ring's edges, not the step limit, set most time points. We tried these at one corner each and dropped them:

- reltol 1e-3 in the start-up, power-up, ramp and step runs. A settled deck took 37% less CPU and read 0.011% slower, but at slow_cold the step bench's window halves then differed by 0.01 to 0.13% from one window to the next, and its 1.98 V case had not settled after 768 ns. Each period carries that much scatter.
- 80 ps steps in the settled runs. Code 7 at typical read 202.200 MHz against 202.341 MHz at 40 ps, and its windows ran on for 0.02% between their halves.
- 80 ps steps in the co-simulated start-up. It took 25% less CPU at typical and tap 7, but after_ready_pct read 0.340% against 0.225%.
- ngspice's device bypass (bypass=1). No gain, and the deck's frequency moved by 0.2%.
- trtol 12 or 20, reltol 2e-4, and 50 or 60 ps steps, on settled decks at typical and slow_cold. They cost 4 to 13% less, but trtol 12 put 0.077% of scatter into each period of code 0 at slow_cold (0.0006% at the default), three of the others 0.014 to 0.02% at typical, and 60 ps read 0.034% slow.

What we kept, each checked at one corner against the run of a45a2e2: windows of ten periods with every state node's limit halved, 25 ns run-ons, KLU in the settled decks (9% less CPU on one deck, two runs of each side by side, the same figures), code 15 of the mismatch samples at 40 ps, whose windows had run on for the 60 ps step's scatter, a power-up pulse case that ends five periods after por_n returns, 120 ns after a step's return, the step cases as four runs, and 200 ns of lead from guessed voltages. In the clean-clone run of 219ff39 the mismatch bench fell from 2438 to 1553 CPU seconds, drift from 829 to 487, supply from 513 to 345 and power-up from 1695 to 1473, while the unchanged start-up runs took 22 to 31% more CPU than before. The whole run took 38.8 minutes and 249.8 CPU-minutes, still over.

The bank's 77 unit switches were a third of the transistors. Replacing them in one settled deck (slow_cold sample 1, code 0, 100 ns) by 1 GOhm and 0.5 fF each cut its analysis time from 10.6 to 7.3 s, 30%. The bank is now drawn with one switch per bit and node, 20 in all (see "One switch a bit first cost 3.3% at code 0"), which took the extracted nap_core from 116 to 61 transistors. Its first drawing ran the co-simulated start-up at typical and tap 0 in 190 s of CPU against 318 s for the old bank, side by side. The three planted faults on the regulator, the tap decoder and the divider had rerun the ramp, trim and model benches at every corner. They are now caught by a DC deck of the regulator at its eight taps (tap_step) and by the loop bench's worst rejection (supply_rejection), which run in seconds and in under a minute. The clean-clone `.ci/run` of f8708b8 took 15.5 minutes and 96.0 CPU-minutes, inside the budget.
