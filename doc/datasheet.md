# nap-ring datasheet

nap-ring is a crystal-free 200 MHz clock for SKY130, built for an industrial microcontroller. A five-stage inverter ring runs from its own regulated rail, and the rail is held at the supply where the ring's frequency does not move with temperature. Trim follows production practice: the rail tap is set per process corner from the trim table, and a 4-bit capacitor code and a 4-bit fine code are trimmed per die at 27 C, so the rail never leaves its temperature-independent point. An enable controller (nap_ctrl) starts the regulator at once, holds clk low until the ring has settled, and starts and stops the clock without a runt.

Every figure below names where it comes from. "Extracted" means the whole circuit with nap_core (ring, banks and level shifter) as its Magic extraction, the regulator, tap decoder and clock buffer as schematics with estimated wire loads, and nap_ctrl as its routed netlist of kit cells. "Model" means napring/model.py fitted to block runs of the extracted nap_core. Unless a row says otherwise, a figure comes from the `.ci/run` named in the last section.

## Key figures

| Parameter | Condition | Value | Limit | From |
|---|---|---|---|---|
| frequency after trim | three sign-off corners, code and fine from the search at each corner's own temperature (27, -40 and 85 C) | 0.009 to 0.069% from 200 MHz | within 2% | extracted, trim bench |
| step to a neighbouring trim setting | trimmed, three corners | 0.23 to 0.39% | 0.5% | extracted, trim bench |
| total error, -40 to 85 C | trimmed at 27 C, three corners, max \|f(T)/200 MHz - 1\| | 0.33 to 0.54% | 2% | extracted, drift bench |
| total error of the worst modelled die | 2000 dies on each corner's law with the whole circuit's mismatch spread, trim at 27 C, -40 to 85 C and the supply shift | 0.75 to 1.04% | 2% | model bench |
| duty cycle at clk | trimmed, 100 fF | 48.0 to 49.2% | 45 to 55% | extracted, trim bench |
| drift, -40 to 85 C | after trim at 27 C, three corners | 0.23 to 0.55% | 2% (stretch 1%) | extracted, drift bench |
| drift, -40 to 85 C, every 5 C | after trim, five processes at their table taps | 0.21 to 0.61% | 2% | model |
| supply shift, 1.62 to 1.98 V | code 8, -40, 27 and 85 C at each corner | 0.29% or less | 0.5% | extracted, supply bench |
| clk period through a supply ramp | vdd 1.62 to 1.98 V in 1 us and back, code 8, ready high | 0.36 to 0.63% from settled | 1% | extracted, ramp bench |
| clk period through a supply step | 100 mV in 10 ns and back 400 ns later, four cases, code 8 | 0.88% (fast_hot), 1.30% (typical), 2.32% (slow_cold) | 2%, missed at slow_cold | extracted, step bench |
| start-up, en to clk within 1% | code 8, taps 0 and 7, every corner | 0.57 to 1.65 us | 2 us | extracted, startup bench |
| clk period after ready | code 8, taps 0 and 7, every corner, against the mean of the 20 clk periods before en falls, 40 periods after ready, when fast_hot at tap 7 is still settling | 0.84% or less | 1% | extracted, startup bench |
| start-up, por_n release to clk within 1% | en tied high through a 0.5 us ramp, table tap, code 8 | 0.61 to 0.98 us | 2 us | extracted, powerup bench |
| shortest clk phase | through en rising and falling, taps 0 and 7 | 47.1% of the period or more | 45% | extracted, startup bench |
| supply current | typical, trimmed, after ready, 100 fF on clk | 384.3 uA | 400 uA | extracted, current bench |
| regulator phase margin | ring as its averaged load, taps 0 and 7 | 60.4 to 72.0 deg | 50 deg | extracted, loop bench |
| code 0 at low supply | ss, 1.62 V, -40 C, 40 mismatch samples, fine 0 | 203.3 MHz lowest, 208.8 MHz mean | above 200 MHz | extracted, mismatch bench |
| code 15 at low supply | same samples | 123.48 MHz highest | below 200 MHz | extracted, mismatch bench |
| swing of ring node and clk | same samples | 101.3% of their rails or more | 90% | extracted, mismatch bench |
| relative tuning range f(0)/f(15) | table tap, fine 0, -40 to 85 C | 1.61 to 1.73 | | model |
| period jitter | three corners | 3.25 to 4.26 ps rms | stretch 5 ps | estimate from .noise |
| model against transistors | three corners at -40, 27 and 85 C | 0.48% or less | 1% | model and extracted, model bench |
| nap_ctrl timing | clk_ls at 444 MHz, the fastest setting at fast_hot, slow and fast libraries, 5% derate | setup slack 0 ns (slow, a latch borrowing) and 0.38 ns (fast), hold slack 0.08 ns, no routing violation | 0 ns, none | stock flow, `make flow` |

## Block diagram

```
        vref   ibias      reg_en                tap[2:0]
          |      |     +-----------+                |
      +---v------v-----v+          |   t[7:1]  +----v---+
      | regulator       |          +-----------| tapdec |
      +-----------+-----+          |           +--------+
                  | rail, 1.00 to 1.35 V
      +-----------v-------------------------+
      | nap_core: ring5, 5 x capbank,       |<-- code[3:0]
      |           finebank, levelshift      |<-- fine[3:0]
      |                                     |<-- reg_en
      +-----------+-------------------------+
                  | clk_ls, vdd swing      |
      en ----->+--v----------------+ reg_en
      por_n -->| nap_ctrl          |-------+
               +--+----------------+--> ready
                  | gclk
            +-----v-----+
            | clkbuf    |--> clk (100 fF)
            +-----------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high, with por_n high, starts the regulator at once and opens the clock gate once the ring has settled. Low closes the gate in a low phase of clk, then turns the regulator off |
| por_n | input | low clears every flop of nap_ctrl asynchronously and holds the regulator off, so clk stays low. Release it once vdd is up and tap, code and fine are set. en may be tied high. por_n stops clk at once and may cut its high phase short, so a pulse while clk runs must also reset the logic that clk drives. It is a reset, not a way to stop the clock. en stops the clock cleanly |
| tap[2:0] | input | rail = 1.00 V + 50 mV x tap, from the trim table's row for the die's process. Load before por_n is released or while en is low |
| code[3:0] | input | capacitor steps on every ring node, 0 is the fastest, trimmed at 27 C. Load before por_n is released or while en is low |
| fine[3:0] | input | fine capacitor steps of 0.2 to 0.41% each, 0 is the fastest, whose full scale covers a step of code. Trimmed at 27 C after code, loaded like code. fine = 0 gives the code behaviour of the specification's rows |
| vref | analog input | 0.9 V reference, a gate input only |
| ibias | analog input | 5 uA sunk into a diode-connected nfet |
| clk | output | 1.8 V clock into a 100 fF load, low while disabled and until ready |
| ready | output | high while clk runs |

Change tap, code and fine only while por_n or en is low. A tap change while the clock runs moves the frequency by about 5% with ready still high. A system loads the trim from its fuses in one of two ways. With en tied high, it sets tap, code and fine before it releases por_n, because nothing runs while por_n is low. Otherwise it holds en low until they are set.

## Operation

### Enable and disable

| Event | What follows | Time |
|---|---|---|
| por_n low | the regulator is off and clk is low, whatever en, tap, code and fine do | |
| en rises, por_n high | reg_en rises at once, the regulator starts and the rail ramps | |
| ring starts | clk_ls runs, first slowly, while the rail settles | 0.22 to 0.49 us after en |
| 2 clk_ls edges | en synchronised | |
| 3 clk_ls edges | ready counter starts, one step for two ring cycles | |
| 82 clk_ls edges | ready rises, the clock gate opens in the next low phase of clk_ls | 0.65 to 0.91 us after en at the trimmed settings (edges bench, doc/nap_ctrl.md) |
| en falls | the gate closes in a low phase, so the last clk pulse is whole. reg_en falls about six cycles after en, in a low phase of clk_ls, with every flop clear | |
| en falls before the ring runs | reg_en falls with en | |

With en tied high, nap_ctrl holds the regulator off and clk low until por_n is released. The regulator then starts, and the count runs from the ring's first edge. A system that loads tap, code and fine from its fuses does so before it releases por_n, or keeps en low until they are set.

At the trimmed settings, ready means that clk is within 1% of its final frequency. ready is a fixed count of ring edges, so at faster settings it comes earlier in the rail's settling, and at fast_hot, tap 7 and code 0 the first clk periods after ready lie more than 1% from the settled frequency (one run of the whole circuit with the extracted nap_core and the routed nap_ctrl from en rising, which no bench repeats). At code 8 and taps 0 and 7 of every corner, no clk period after ready lies more than 0.84% from the mean of the 20 clk periods before en falls, 40 periods after ready (fast_hot, tap 7, startup bench). At fast_hot and tap 7 the clock is still settling then, so this figure understates the deviation from the frequency that clk settles to.

### Regulator

The regulator holds the rail at 1.00 V + 50 mV x tap from the 0.9 V reference. Its pass device (pfet_01v8, 420/0.35 um) mirrors a pfet diode on its gate, 21:1, so the pass gate follows vdd at every frequency and a change of vdd does not reach the pass device's Vsg. An nfet driver referred to vss sets the diode's current. It takes its gate from a symmetrical OTA whose output is also referred to vss (nfet input pair, pfet mirrors into an nfet mirror). The compensation current from the rail enters that nfet mirror, not the driver's gate, and 2 pF with 20 kOhm on the driver's gate damp the loop above its crossover. 10.9 pF of MIM and 40 pF of nfet gate under the MIM units hold the rail through the first nanoseconds of a supply step. At enable the reference reaches the OTA through 25 kOhm and 2 pF that were emptied while the regulator was off, so the rail rises with it. doc/failures.md gives the drives that did not hold the rail.

| Figure | Condition | Value | From |
|---|---|---|---|
| rejection from vdd to the rail | ring as its averaged load, taps 0 and 7, three corners | -25 to -36 dB at 1 MHz, -22 to -31 dB at 10 MHz, -38 to -48 dB at 100 MHz, worst -19.4 dB (3.5 MHz, slow_cold, tap 7) | extracted, loop bench |
| crossover and phase margin | same | 1.27 to 1.93 MHz, 60.4 to 72.0 deg | extracted, loop bench |
| rail through the supply ramp | code 8, table tap | 1.6 to 2.2 mV from settled, clk period 0.36 to 0.63% | extracted, ramp bench |
| rail through a 100 mV step | code 8, table tap, four cases | 3.8 to 4.9 mV, clk period 0.75 to 2.32% | extracted, step bench |
| rail offset sigma | slow_cold, tap 0, 30 regulator samples | 3.6 mV | schematic, a Monte Carlo design deck that is not committed |
| own current | typical, tap 4, 250 uA load, enabled and disabled | 54.5 uA and 5.0 uA | schematic, benches/blocks/regulator_dc.sp |

The step's worst period at slow_cold ends within 12 ns of one of the supply's edges (the first edge in the latest two runs, the return edge in the run before), where the level shifter's output stage and clkbuf, which run on vdd, change their delay as well (doc/failures.md).

![Rejection](plots/rejection.png)

Rejection from vdd to the rail with the ring as its averaged load, at taps 0 and 7 and the three corners (extracted core, schematic regulator, loop bench of the `.ci/run` below).

![Supply response](plots/supply_response.png)

Rail and clk period through the supply ramp at the three corners and through the four steps at typical (extracted core, schematic regulator, ramp and step benches of the `.ci/run` below).

### Trim

1. Read the die's process row from scribe-line monitors (nfet and pfet saturation current), taking the nearest of the five corners of trim/taps.csv, and set its tap.
2. At 27 C and fine 0, run the code search until two neighbouring codes bracket 200 MHz.
3. At the faster of those codes, run the fine search over its 16 fine settings, and keep the setting nearest 200 MHz by measured frequency (or the slower code at fine 0, where that is nearer).

The drift bench runs this search at 27 C and then holds the code from -40 to 85 C. The trim bench runs the same search at each sign-off corner's own temperature (27 C at typical, -40 C at slow_cold and 85 C at fast_hot), so its 200.14 MHz at code 1 and fine 0 at slow_cold is a -40 C figure.

| Process | Tap | Rail (V) | Temperature-independent rail, model (V) |
|---|---|---|---|
| tt | 4 | 1.20 | 1.1779 |
| ss | 5 | 1.25 | 1.2665 |
| ff | 2 | 1.10 | 1.1002 |
| sf | 7 | 1.35 | 1.3376 |
| fs | 2 | 1.10 | 1.0939 |

The code steps are 4.4 to 5.3% at the low codes, and the fine bank's sixteen settings fill each of them in steps of 0.2 to 0.41%, so the trim bench keeps a setting within 0.07% of 200 MHz at every corner, with its neighbours 0.23 to 0.39% away. The 40 slow_cold mismatch samples trim within 0.20% (`make sample-trims`, doc/sweeps.md). On the model's population across the process range, 86% of the dies stay within 2% from -40 to 85 C with the tap of the nearest corner's row, because the temperature-independent rail moves between the corners, and every die does with the tap nearest its own point (doc/sweeps.md). This is open (see Limits).

## Curves

![Tuning curves](plots/tuning.png)

Frequency at clk against the code at each corner's table tap, extracted (tuning bench, `make plots`).

![Drift after trim](plots/drift.png)

Trimmed frequency against temperature for every process the kit models, at its table tap and the code the model trims at 27 C (model, `make sweeps`). The dotted curves are the three sign-off corners. The drift bench's six temperatures on the extracted circuit agree with the model within 0.12% (doc/sweeps.md).

![Start-up](plots/startup.png)

Frequency of every clk period from en rising, at code 8 and the start-up row's end taps, with a dot where ready rises (extracted, routed nap_ctrl, startup bench of the `.ci/run` below). Before ready there is no clk.

## Jitter

The period jitter is an estimate from .noise, because ngspice has no periodic noise analysis. The rail's noise, turned into period shifts through the ring's df/dV, dominates at every corner. The stage part takes a ring node's noise at the switching point over its edge slope, which understates the noise of a device with full gate drive. doc/jitter.md gives the method, the formula (after McNeill, "Jitter in ring oscillators", IEEE Journal of Solid-State Circuits, 1997) and what the estimate leaves out.

| Corner | Rail part (ps) | Stage part (ps) | Period jitter, estimate (ps rms) |
|---|---|---|---|
| typical | 3.56 | 0.49 | 3.59 |
| slow_cold | 3.24 | 0.17 | 3.25 |
| fast_hot | 4.19 | 0.78 | 4.26 |

## Area

| Block | Area | From |
|---|---|---|
| nap_core (ring, five banks, level shifter) | 110.3 x 84.9 um, 9366 um2 | layout/nap_core.tcl, drawn |
| nap_ctrl | 880 um2 of cells with taps, 61.2 x 61.2 um routed | stock flow |
| regulator, tapdec, clkbuf | not drawn | |

![Layout of nap_core](plots/layout.png)

## Integration

- Feed vref from a 0.9 V reference. It drives only a gate, through the bench's 10 kOhm and 1 pF in every run. Drift figures exclude the reference's own drift.
- Sink 5 uA through ibias. The bench uses a current source with 10 MOhm and 1 pF.
- clk drives 100 fF. A larger load skews the duty cycle.
- Hold por_n low until vdd is within its range and tap, code and fine are loaded.
- Stop the clock with en. A por_n pulse while clk runs cuts the clk high phase in progress, so it must reach the logic that clk drives as a reset too.
- Settle tap, code and fine before en rises.

## Limits and open items

- Tap rule: a die between the process corners can sit far from its own temperature-independent rail at its corner's tap, and on the model 14% of a population drawn evenly over the process range leave 2% over temperature, the worst 10.8%. A tap measured per die (for example code 8 at 27 and 85 C at the candidate taps) would close it on the model.
- The regulator, tap decoder and clock buffer are not drawn. Their figures rest on schematics with estimated wire loads.
- nap_ctrl draws 20.4 uA at typical after ready (17.6 to 24.7 uA at the three corners, ctrl_idle bench of `make review`), against the plan's 3 uA, because its synchroniser, the control flops of its half-rate count, its enable latch and its clock gates stay clocked.
- nap_ctrl is timed for clk_ls up to 444 MHz, which covers the clock rate of every tap and code at fast_hot. The fastest bench's start at fast_hot, tap 7 and code 0 peaked 0.06% above its settled 442.3 MHz on the first sizing of the new regulator (commit 3fcb5e9). It was not rerun on the final sizing, whose start at tap 7 overshoots by under 0.1 mV in the regulator's block deck. An ff die at -40 C runs tap 7 at code 0 at 491.5 MHz (fastest bench), beyond the timed clock. The trim table gives ff dies tap 2, where code 0 runs at 318.0 MHz at -40 C.
- Supply step: a 100 mV step of vdd in 10 ns moves a clk period by 2.32% at slow_cold, over the 2% row (2.25 to 2.38% in earlier runs, where the step fell at another point of the period). The rail moves under 5 mV, and the level shifter and clkbuf on vdd add the rest. The row stands on the pending list.
- The jitter figure is an estimate, and its stage part is low (see Jitter).
- A second ring on the shared regulator (two-ring mode) is not built.
- Mismatch was run at slow_cold only, 40 fixed-seed samples, on the whole circuit.

## Source of the figures

The extracted and estimated figures come from `signoff run signoff/nap_ring.toml` in a `.ci/run` on a clean clone of commit e0258ca, whose circuits and benches are those of this release. Its rows were all met except the supply step at slow_cold, which is on the pending list, and all four planted faults were caught, so nap_ring ended in SIGNOFF OPEN. nap_core ended in SIGNOFF PASS. The model figures come from one `make sweeps` on the same commit and the model bench. The regulator, tapdec and clkbuf are schematics with estimated wire loads, and nap_ctrl is its routed netlist of kit cells without extracted wiring. The nap_ctrl timing row comes from the flow bench of the same run. nap_ctrl's current and the enable timing at the trimmed settings come from the ctrl_idle and edges benches of `make review`, recorded in doc/nap_ctrl.md, before this regulator. Mismatch was run only at slow_cold, as the specification asks. The frequency benches start from trim/settled.csv, rewritten by `make settled` for this bank, and a run still refuses any window in which a regulator state node moves.
