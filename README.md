# nap-ring

nap-ring is a crystal-free 200 MHz clock IP for an industrial microcontroller on SKY130. A five-stage inverter ring runs from its own regulated rail, and the rail is held at the supply where the ring's frequency does not move with temperature. A 4-bit bank of MIM capacitor pairs on every ring node trims the frequency at 27 C, so the rail never has to leave that point. A cross-coupled level shifter restores 1.8 V swing and an inverter buffer drives the clk pin.

Every block is hand-written SPICE on the kit's 1.8 V devices. The core (ring, banks and level shifter) is drawn in Magic from the kit's device generators, and every row simulates its capacitance-only extraction. The regulator, tap decoder and clock buffer are simulated as schematics with estimated wire loads. The enable controller is not built yet (see Open items below). A Python model of the ring (napring/model.py) is fitted to block runs at each corner and checked against the whole circuit.

## Block diagram

```
        vref   ibias      reg_en                tap[2:0]
          |      |     +-----------+                |
      +---v------v-----v+          |   t[7:1]  +----v---+
      | regulator       |          +-----------| tapdec |
      |  ota5t, pfet pass,         |           +--------+
      |  Miller C, MIM decap,      |
      |  res_high_po divider       |
      +-----------+----+           |
                  | rail, 1.00 to 1.35 V
      +-----------v-------------------------+
      | nap_core                            |<-- code[3:0]
      |  ring5 + 5 x capbank + levelshift   |<-- reg_en
      +-----------+-------------------------+
                  | clk_ls, vdd swing      |
      en ----->+--v----------------+ reg_en
      por_n -->| nap_ctrl          |-------+
               |  synchroniser,    |--> ready
               |  ready counter,   |
               |  clock gate       |
               +--+----------------+
                  | gclk
            +-----v-----+
            | clkbuf    |--> clk (100 fF)
            | 4 stages  |
            +-----------+
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high starts the regulator at once and opens the clock gate once the rail has settled. Low closes the gate in a low phase of clk, then grounds the rail |
| por_n | input | low clears every flop of nap_ctrl asynchronously. Released once vdd is up, so en may be tied high |
| tap[2:0] | input | rail = 1.00 V + 50 mV x tap, set per process corner from the trim table, changed only while en is low |
| code[3:0] | input | capacitor steps added on every ring node, 0 is the fastest, changed only while en is low |
| vref | analog input | 0.9 V reference, a gate input only |
| ibias | analog input | 5 uA sunk into a diode-connected nfet |
| clk | output | 1.8 V clock into a 100 fF load, low while disabled and until ready |
| ready | output | high once clk runs, 128 ring cycles after the synchronised en |

## Results

Every figure below comes from one `signoff run signoff/nap_ring.toml` of the circuit and benches as committed here, in a `.ci/run` on a clean clone, copied from its spec/table.md. nap_core is its Magic extraction in every row. The regulator, tapdec and clkbuf are schematics, so signoff labels each status "met on the schematic". The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, res and cap high, 1.62 V, -40 C) and fast_hot (ff, res and cap low, 1.98 V, 85 C).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trimmed clock within 2% of 200 MHz at typical | at most 2 | 1.4874 | % | typical | 1.4874 | 1.4874 | met, extracted core |
| some code within 2% of 200 MHz (extracted core) | at most 2 | 1.4874 | % | typical | 0.034028 | 1.4874 | met, extracted core |
| duty cycle at the trimmed code (extracted core) | at least 45, at most 55 | 47.753 | % | slow_cold | 47.753 | 48.427 | met, extracted core |
| drift from -40 to 85 C after trim (extracted core) | at most 2 | 0.6394 | % | typical | 0.27824 | 0.6394 | met, extracted core |
| drift from -40 to 85 C after trim, stretch | at most 1 | 0.6394 | % | typical | 0.27824 | 0.6394 | met, extracted core (stretch) |
| frequency shift from 1.62 to 1.98 V | at most 0.5 | 0.3017 | % | slow_cold temp=85 | 0.0079845 | 0.3017 | met, extracted core |
| ring node and output swing, share of their rails | at least 90 | 101.28 | % | slow_cold sample 3 | 101.28 | 101.38 | met, extracted core |
| code 0 frequency | at least 200 | 206.6 | MHz | slow_cold sample 14 | 206.6 | 214.77 | met, extracted core |
| code 15 frequency | at most 200 | 121.41 | MHz | slow_cold sample 2 | 116.55 | 121.41 | met, extracted core |
| enable to output within 1% of its final frequency | at most 2 | 0.79001 | us | slow_cold tap=7 | 0.47795 | 0.79001 | met, extracted core |
| regulator loop with the ring as its averaged load | at least 50 | 64.142 | deg | slow_cold tap=0 | 64.142 | 79.08 | met, extracted core |
| supply current with the 100 fF load | at most 400 | 326.8 | uA | typical | 326.8 | 326.8 | met, extracted core |
| model frequency against the transistors | at most 1 |  | % |  |  |  | not measured |
| estimated period jitter from .noise | at most 5 |  | ps |  |  |  | not measured (stretch) |
| drawn core area | no limit | 9366.1 | um2 | the bounding box of nap_core | 9366.1 | 9366.1 | measured (stretch) |
| self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing violations of the stock flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |

The trim bench kept code 7 at typical, 1 at slow_cold and 13 at fast_hot. `signoff run signoff/nap_core.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS and its own rows on nap_core alone:

| Row of nap_core | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| f(code 0)/f(code 15) on a bench rail at the table tap | at least 1.44 | 1.70 | 1.77 | 1.64 |
| n0 swing, share of the rail | at least 90% | 101.2 | 101.3 | 100.9 |

### Margins at the ends of the code range

Both ends of the range are held by the extracted core. The figures come from the mismatch rows of the run above and from `make plots` (tuning bench, nominal sample).

| End | Figure | Value | From 200 MHz |
|---|---|---|---|
| code 0 at slow_cold, 40 samples | mean | 211.13 MHz | +5.6% |
| | sigma | 2.15 MHz | 1.0% |
| | lowest sample | 206.60 MHz | +3.3% |
| code 15 at fast_hot | nominal | 191.37 MHz | -4.3% |
| code 14 at fast_hot | nominal | 196.60 MHz | -1.7% |

The first step is large, 5.3% between codes 0 and 1 at slow_cold and 4.5% at fast_hot (range bench, `make review`). A die whose frequency falls midway between two low codes therefore trims to about 2.6%, over the 2% row. The three corners trim to 0.03 to 1.49%. This is the trim-step case of the design review, and it stays open.

![Tuning curves](doc/plots/tuning.png)

The tuning curves above are from the extracted core with the other blocks as schematics, drawn by doc/plots/tuning.py from the tuning bench at each corner's table tap. The slow_cold and fast_hot curves come from one `make plots`. The typical curve comes from a later `signoff sim signoff/nap_ring.toml tuning --corner typical` after the table moved typical to tap 4, because the taps of the other two corners did not change.

One settled 200 ns transient of the whole circuit takes 75 CPU seconds per simulated microsecond at typical with the extracted core (the cpu bench, run by `make review`). In the `.ci/run` that made the table, the rows of nap_ring took 806 s of wall time on 8 cores and its planted fault another 95 s. The whole `.ci/run` took 16 minutes.

## Drawn core

layout/nap_core.tcl draws nap_core in Magic from the kit's device generators, and `make layout` writes build/layout/nap_core.gds. The five stages sit in a row in the folded order n0, n4, n1, n3, n2, so no ring track spans more than two slices. Each slice holds one stage, the level shifter's input devices (the real ones on n0, load copies elsewhere) and the node's bank above them. The bank is a 4 x 4 grid of pairs in a common-centroid pattern of its four bits, with the sixteenth pair and a ring of units around the grid as dummies on vss. Units are turned a quarter, so the top plates of a row join in met4 and one drop per slice takes the node down to its stage. The code lines run under the lower units' vss plates. The level shifter's latch and output stage sit below the n0 slice.

The figures below are from `signoff extract signoff/nap_core.toml nap_core` of the committed script, summing each net's extracted capacitors.

| Figure | Value |
|---|---|
| area | 110.3 x 84.9 um, 9366 um2 |
| MIM units | 300, of which 150 are dummies |
| wiring a ring node (extracted) | 30.0 to 30.8 fF, of which 16.0 to 16.8 fF to vss, rail, code lines and other nodes |
| estimate that the schematic carried | 8 fF a node |
| middle node of a pair (extracted) | about 1.7 fF to vss and 0.9 fF to its ring node |

The rest of each node's wiring (about 14 fF) couples it to its own middle nodes and switches with the code. The five nodes agree within 2.8%. The wiring is almost four times the schematic's estimate, which is why the bank's upper unit and the ring stage grew (see doc/failures.md).

![nap_core layout](doc/plots/layout.png)

The picture is drawn by doc/plots/layout.py from the GDS that `make layout` writes (`make plots`).

## Benches

Every bench runs the whole circuit with the 100 fF load on clk. The reference arrives through 10 kOhm and 1 pF, the bias from a current source with 10 MOhm and 1 pF, and en through a kit inverter driven by a 100 ps edge. Frequency and duty are measured at clk over the last 20 periods, and the frequency benches start from the settled rail, pass gate, Miller node and ring nodes.

| Bench | Kind | Figures | What it runs |
|---|---|---|---|
| trim | command | error_pct, duty_pct | the table tap and the code search at the corner |
| model | command | error_pct, f_mhz, circuit_mhz, ti_rail_v, range_ratio, fit_worst_pct | nap_core block runs on a bench rail (rails, temperatures and codes), the model's fit to them, the model's code at 27 C, then the whole circuit at that code and the row's temperature |
| spread | command | no row | codes 0 and 15 of nap_core on a bench rail, for the model's Monte Carlo in `make sweeps` |
| drift | command | drift_pct | the code search at 27 C, then the largest \|f(T)/f(27 C) - 1\| at -40, -15, 10, 35, 60 and 85 C |
| supply | command | shift_pct | code 8 at 1.62 and 1.98 V, at -40, 27 and 85 C |
| mismatch | command | f_code0_mhz, f_code15_mhz, swing_pct | codes 0 and 15 at slow_cold for each of 40 seeds, swing of n0 over the rail and of clk over vdd |
| startup | deck | settle_us | the circuit from en rising at code 8, taps 0 and 7, until every period lies within 1% of the final one |
| loop | deck | pm_deg | a running copy gives the ring's average current and capacitance, a second regulator carries them in an .ac loop with the signal injected at vref |
| current | command | idd_ua | the code search, then 1 us from en rising, mean vdd current over the last 200 ns |
| jitter | command | period_jitter_ps, rail_ps, stage_ps | an estimate from .noise of the regulated rail (ring as its averaged load) and of n0 of the extracted core held at its switching point, with edge slopes and df/dV from nap_core on a bench rail (doc/jitter.md) |
| range, op, cpu, tuning | command, deck | review and plot figures | no row; run by `make review` and `make plots` |
| core | command, in signoff/nap_core.toml | f_code0_mhz, f_code15_mhz, range_ratio, swing_pct | nap_core alone on a bench rail at the table tap (1 Ohm and 10 pF), codes 0 and 15, with clkbuf's input pair on clk_ls |

benches/crossings/crossings.toml adds the crossings of the corner ranges to the same benches. CI never runs it. Its runs are in doc/crossings.md.

## Commands

| Command | What it does |
|---|---|
| `make` | the main job: the whole circuit at typical, trimmed by the code search, printing the trimmed frequency, error and duty at clk, then the supply current from enable |
| `make test` | the unit tests, the layout, then `signoff run` on every configuration in signoff/ and the pending list |
| `make layout` | draws nap_core into build/layout/nap_core.gds |
| `make taps` | rewrites trim/taps.csv from the ring model, fitted to block runs of the extracted nap_core at each process |
| `make sweeps` | the long temperature sweeps and the Monte Carlo on the model, recorded in doc/sweeps.md |
| `make plots` | the tuning curves and the layout picture in doc/plots |
| `make review` | the design review's runs (phase margin at slow_cold, current, code range, operating point, CPU time) |

`.ci/run` installs the Python packages, checks for the tools below and calls `make test` with an empty HOME.

## Tools

- ngspice 45 with its shared library (libngspice), Magic, and the sky130A PDK under PDK_ROOT. `make plots` also needs the klayout module in $PYTHON_EXE.
- `signoff`, the project's sign-off command, which the project needs and does not contain. It runs every bench at the specification's corners and judges each figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- Python 3.11 with numpy, scipy, spicelib and pytest (requirements.txt). ngspice raw files are read by spicelib, a maintained reader, behind our own checks of the file's structure in napring/raw.py.

## Trim

trim/taps.csv gives the rail tap of each process corner that the kit models. `make taps` writes it with trim/make_taps.py. For each process it runs the extracted nap_core from a bench rail at every tap's rail and five temperatures, fits the model's stage delay to those runs (napring/model.py), and takes the tap nearest to the rail where the model's code 8 curves at -40 and 85 C cross. It also checks the model's crossing against the runs' own. The benches read the table through the corner's process.

| Process | Tap | Rail (V) | Temperature-independent rail (V) |
|---|---|---|---|
| tt | 4 | 1.20 | 1.1775 |
| ss | 5 | 1.25 | 1.2677 |
| ff | 2 | 1.10 | 1.0988 |
| sf | 7 | 1.35 | 1.3363 |
| fs | 2 | 1.10 | 1.0947 |

The typical rail lies 2.5 mV past the middle of taps 3 and 4. The schematic core, with no wiring, put it at 1.169 V and tap 3, and both taps meet the drift row at typical (0.84% at tap 3, 0.64% at tap 4).

The skewed corners sit far from the typical rail, and sf is at the top of the tap range. An sf die at the typical tap would run 146 mV below its own temperature-independent rail, where the ring's frequency moves with temperature (we did not simulate that case), so production must pick the die's row first. We expect the test to classify each wafer from its scribe-line process monitors (nfet and pfet saturation current), taking the nearest of the five corners, and to write that row's tap. Where a hot test insertion exists, the row can be checked on the die itself: run code 8 at 27 and 85 C at the candidate taps and keep the tap with the smaller change. The capacitor code is then trimmed at 27 C.

In the benches the code is found by a bisection over the 16 codes within one ngspice session, after which both codes that bracket 200 MHz are simulated and the nearer by measured frequency is kept.

## Open items

signoff/pending lists everything that is not met or not built, and CI prints it after every run. Every binding row that has a bench is met with the extracted core. The enable controller with its logic bench and flow rows, two of the four planted faults, the two-ring mode and the datasheet are not built yet. The trim step at the low codes is larger than the 2% row allows for a die that falls midway between two codes (see Margins above).

The two planted faults that exist are patches in tests/faults/: a tap decoder whose T3 gate has its TAP1 and TAP0 nfets in parallel (caught by clock_trimmed at fast_hot), and a bank switch that loses its via to the middle node in layout/nap_core.tcl (caught by LVS of nap_core).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, nap_ring.spice on top |
| benches/ | the sign-off benches (plain decks and command benches), and the regulator's design decks in benches/blocks/ |
| napring/ | measurement, raw file reading, code search, the ngspice session and the bench decks |
| trim/ | the trim table and its generator |
| layout/ | the Magic script that draws nap_core |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review, design failures, crossings, plots and their scripts |
| tests/ | unit tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
