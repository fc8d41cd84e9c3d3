# nap-ring

nap-ring is a crystal-free 200 MHz clock IP for an industrial microcontroller on SKY130. A five-stage inverter ring runs from its own regulated rail, and the rail is held at the supply where the ring's frequency does not move with temperature. A 4-bit bank of MIM capacitor pairs on every ring node and a 4-bit fine bank of steps under 0.5% trim the frequency at 27 C, so the rail never has to leave that point. A cross-coupled level shifter restores 1.8 V swing. An enable controller (nap_ctrl) starts the regulator, waits for the ring to settle and passes the clock through the kit's glitch-free clock gate, and an inverter buffer drives the clk pin.

Every block is hand-written SPICE on the kit's 1.8 V devices. The core (ring, banks and level shifter) is drawn in Magic from the kit's device generators, and every row simulates its capacitance-only extraction. The regulator, tap decoder and clock buffer are simulated as schematics with estimated wire loads. nap_ctrl is synthesisable SystemVerilog (rtl/nap_ctrl.sv) taken through the kit's stock OpenROAD flow. Its routed netlist runs in the start-up, power-up and current benches, with the ten cells on its outputs and on clk_ls as kit transistors and the other 71 co-simulated in Icarus. A Python model of the ring (napring/model.py) is fitted to block runs at each corner and checked against the whole circuit. The datasheet is doc/datasheet.md.

## Block diagram

```
        vref   ibias      reg_en                tap[2:0]
          |      |     +-----------+                |
      +---v------v-----v+          |   t[7:1]  +----v---+
      | regulator       |          +-----------| tapdec |
      |  OTA, diode-mirror drive,  |           +--------+
      |  pfet pass, soft start,    |
      |  res_high_po divider       |
      +-----------+----+           |
                  | rail, 1.00 to 1.35 V
      +-----------v-------------------------+
      | nap_core                            |<-- code[3:0]
      |  ring5 + 5 x capbank + finebank     |<-- fine[3:0]
      |  + levelshift                       |<-- reg_en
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
| en | input | high, with por_n high, starts the regulator at once and opens the clock gate once the rail has settled. Low closes the gate in a low phase of clk, then grounds the rail |
| por_n | input | low clears every flop of nap_ctrl asynchronously and holds the regulator off, so clk stays low. Released once vdd is up and tap, code and fine are set, so en may be tied high. A pulse while clk runs stops clk at once and may cut its high phase short, so it must also reset the logic that clk drives. en stops the clock cleanly |
| tap[2:0] | input | rail = 1.00 V + 50 mV x tap, set per process corner from the trim table, loaded before por_n is released or while en is low |
| code[3:0] | input | capacitor steps added on every ring node, 0 is the fastest, loaded before por_n is released or while en is low |
| fine[3:0] | input | fine capacitor steps of 0.2 to 0.41% each, 0 the fastest, whose full scale covers a step of code. Loaded like code. fine = 0 gives the code behaviour that the specification's rows name |
| vref | analog input | 0.9 V reference, a gate input only |
| ibias | analog input | 5 uA sunk into a diode-connected nfet |
| clk | output | 1.8 V clock into a 100 fF load, low while disabled and until ready |
| ready | output | high while clk runs. It rises 82 ring cycles after en, once clk is within 1% of its final frequency at the trimmed setting |

## Results

Every figure below comes from one `signoff run signoff/nap_ring.toml` of the circuit and benches as committed here, in a `.ci/run` on a clean clone of commit e0258ca, copied from its spec/table.md. nap_core is its Magic extraction in every row but the tap step, whose deck holds only the regulator and the tap decoder. The regulator, tapdec and clkbuf are schematics and nap_ctrl is its routed netlist of kit cells, so signoff labels each status "met on the schematic", which we write as "met, extracted core". The rows from the co-simulation one on are the project's own, on nap_ctrl, on the rail through supply ramps, steps and the start, on the regulator's tap steps and supply rejection, and on the fine trim (its step, the total error over temperature and the model's worst die). The supply step row misses at slow_cold and stands in signoff/pending with its analysis (doc/failures.md), so the run ended in SIGNOFF OPEN, with every other row met and all four planted faults caught. The step row runs each of its four cases (0 up from 1.62 V, 1 down from 1.98 V, 2 and 3 up and down from 1.8 V) as a run of its own. The logic and flow rows come from Icarus and the stock flow, not from a transistor corner. The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, res and cap high, 1.62 V, -40 C) and fast_hot (ff, res and cap low, 1.98 V, 85 C).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trimmed clock within 2% of 200 MHz at typical | at most 2 | 0.0091219 | % | typical | 0.0091219 | 0.0091219 | met, extracted core |
| some code within 2% of 200 MHz (extracted core) | at most 2 | 0.068718 | % | slow_cold | 0.0091219 | 0.068718 | met, extracted core |
| duty cycle at the trimmed code (extracted core) | at least 45, at most 55 | 48.009 | % | slow_cold | 48.009 | 49.194 | met, extracted core |
| drift from -40 to 85 C after trim (extracted core) | at most 2 | 0.54618 | % | typical | 0.23473 | 0.54618 | met, extracted core |
| drift from -40 to 85 C after trim, stretch | at most 1 | 0.54618 | % | typical | 0.23473 | 0.54618 | met, extracted core (stretch) |
| frequency shift from 1.62 to 1.98 V | at most 0.5 | 0.2718 | % | slow_cold temp=85 | 0.08402 | 0.2718 | met, extracted core |
| ring node and output swing, share of their rails | at least 90 | 101.32 | % | slow_cold sample 28 | 101.32 | 101.38 | met, extracted core |
| code 0 frequency | at least 200 | 203.34 | MHz | slow_cold sample 1 | 203.34 | 213.82 | met, extracted core |
| code 15 frequency | at most 200 | 123.48 | MHz | slow_cold sample 13 | 117.18 | 123.48 | met, extracted core |
| enable to output within 1% of its final frequency | at most 2 | 1.6509 | us | slow_cold tap=0 | 0.57211 | 1.6509 | met, extracted core |
| regulator loop with the ring as its averaged load | at least 50 | 60.391 | deg | fast_hot tap=0 | 60.391 | 71.97 | met, extracted core |
| supply current with the 100 fF load | at most 400 | 384.33 | uA | typical | 384.33 | 384.33 | met, extracted core |
| model frequency against the transistors | at most 1 | 0.48251 | % | fast_hot temp=27 | 0.27661 | 0.48251 | met, extracted core |
| estimated period jitter from .noise | at most 5 | 4.2649 | ps | fast_hot | 3.2464 | 4.2649 | met, extracted core (stretch) |
| drawn core area | no limit | 9366.1 | um2 | the bounding box of nap_core | 9366.1 | 9366.1 | measured (stretch) |
| self-checking bench failures | at most 0 | 0 |  | typical | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| routing violations of the stock flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup slack, slow and fast, 5% derate | at least 0 | 0 | ns | typical | 0 | 0 | met |
| worst hold slack, slow and fast, 5% derate | at least 0 | 0.0815 | ns | typical | 0.0815 | 0.0815 | met |
| ready of the co-simulated nap_ctrl against the all-transistor one, table tap, code 8 | at most 1 | 0.005254 | periods | typical | 0.005254 | 0.005254 | met, extracted core |
| en tied high through the supply ramp, por_n release to clk within 1% of its final frequency | at most 2 | 0.97919 | us | slow_cold | 0.60699 | 0.97919 | met, extracted core |
| shortest clk high or low phase through en rising and falling, share of the period | at least 45 | 47.079 | % | slow_cold tap=0 | 47.079 | 49.904 | met, extracted core |
| clk rising edges before the por_n release, from every wake state of the level shifter and clock gate latches | at most 0 | 0 |  | typical | 0 | 0 | met, extracted core |
| shortest clk high or low phase after the por_n release, share of the period | at least 45 | 47.76 | % | slow_cold | 47.76 | 49.167 | met, extracted core |
| clk period deviation while vdd ramps from 1.62 to 1.98 V and back, 1 us each way | at most 1 | 0.62648 | % | slow_cold | 0.36002 | 0.62648 | met, extracted core |
| clk period deviation through 100 mV steps of vdd in 10 ns and back | at most 2 | 2.3153 | % | slow_cold case=0 | 0.75254 | 2.3153 | missed, extracted core, pending |
| clk period deviation after ready from the final period | at most 1 | 0.84401 | % | fast_hot tap=7 | 0.0074918 | 0.84401 | met, extracted core |
| largest error of a rail step between neighbouring taps against the divider's 50 mV, at DC | at most 2 | 0.53327 | mV | fast_hot | 0.51645 | 0.53327 | met, schematic regulator and tap decoder |
| worst rail over vdd from 100 kHz to 300 MHz, with the ring as its averaged load | at most -15 | -19.357 | dB | slow_cold tap=7 | -22.929 | -19.357 | met, extracted core |
| largest step between the kept setting and its two neighbours | at most 0.5 | 0.39416 | % | slow_cold | 0.23453 | 0.39416 | met, extracted core |
| largest \|f(T)/200 MHz - 1\| from -40 to 85 C at the setting kept at 27 C | at most 2 | 0.53701 | % | typical | 0.3255 | 0.53701 | met, extracted core |
| worst die of a fixed-seed population on the model, total error from -40 to 85 C after trim at 27 C | at most 2 | 1.042 | % | typical temp=-40 | 0.75143 | 1.042 | met, extracted core |

The trim bench kept code 7 and fine 9 at typical, code 1 and fine 0 at slow_cold and code 13 and fine 11 at fast_hot. `signoff run signoff/nap_core.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS and its own rows on nap_core alone:

| Row of nap_core | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| f(code 0)/f(code 15) on a bench rail at the table tap | at least 1.44 | 1.67 | 1.73 | 1.61 |
| n0 swing, share of the rail | at least 90% | 101.3 | 101.3 | 101.0 |

### Margins at the ends of the code range

Both ends of the range are held by the extracted core. The code 0 figures come from the mismatch rows of the run above, and the fast_hot figures from `make plots` on commit 022c31f (tuning bench, nominal sample). Both ends are at fine 0, and fine only slows the ring, so fine widens the range at its slow end.

| End | Figure | Value | From 200 MHz |
|---|---|---|---|
| code 0 at slow_cold, 40 samples, fine 0 | mean | 208.84 MHz | +4.4% |
| | sigma | 2.36 MHz | 1.1% |
| | lowest sample | 203.34 MHz | +1.7% |
| code 15 at fast_hot | nominal | 194.08 MHz | -3.0% |
| code 14 at fast_hot | nominal | 198.91 MHz | -0.5% |

The code steps are large at the low codes. At slow_cold the step from code 0 to 1 is 4.7% and from 1 to 2 5.1%, and at fast_hot 3.9% and 4.4% (the same tuning runs). The fine bank fills them. At the code just above 200 MHz its sixteen settings step by 0.34 to 0.40% at slow_cold (code 1, full scale 5.9%), 0.25 to 0.29% at typical (code 7) and 0.17 to 0.23% at fast_hot (code 13), and fine 15 of each lies below the next code at fine 0. The three corners trim within 0.07% of 200 MHz, and the trim-step case of the design review stays open only for the population across the process range (doc/sweeps.md).

![Tuning curves](doc/plots/tuning.png)

The tuning curves above are from the extracted core with the other blocks as schematics, drawn by doc/plots/tuning.py from the tuning bench of `make plots` on commit 022c31f at each corner's table tap: the codes at fine 0 on the left, and on the right the fine settings of the slowest code still above 200 MHz, with the next code at fine 0 dotted.

Every bench costs about the same per simulated nanosecond, because ngspice spends most of each time point in the models of the circuit's transistors, and the ring's edges set the time points. The bank's one switch per bit and node took the extracted nap_core from 116 to 61 transistors, and with it every run that carries the core. The fine bank's four switches bring it to 65.

The `.ci/run` that made the table above (a clean clone of commit e0258ca on this 8-core machine, timed by GNU time) took 15.6 minutes of wall time and 100.3 CPU-minutes (5932 s user and 85 s system), inside the 30 minutes and 200 CPU-minutes that CI must fit. The spec group took 805 s and the four planted faults 88 s after it. A 2-core machine would need about 50 minutes for the same CPU, inside CI's 120, and the CPU of runs whose circuits and benches did not change has moved by up to 63% between runs on this machine (90.8 to 147.9 CPU-minutes, below). Against the run of 219ff39 (38.8 minutes and 249.8 CPU-minutes) two changes made the difference, both first measured in the clean-clone run of f8708b8 (15.5 minutes, 96.0 CPU-minutes). The bank with 20 switches in place of 75 took the start-up bench's runs from 2648 to 1082 s summed and the mismatch bench's from 1597 to 704 s. The faults on the regulator and the tap decoder are caught by the rails deck and the loop bench's rejection in place of the ramp, trim and model benches, so the faults group fell from 679 to 84 s, the six loop runs of the damping fault. The fine bank's search then added about 4 CPU-minutes to the trim, drift, current and model benches. A second clean-clone run, of commit 23c117f, whose only change since e0258ca to what CI runs is the temperature-independent rail column of trim/taps.csv, rewritten with the model's fine term, gave the same table in 14.2 minutes and 90.8 CPU-minutes (5370 s user and 79 s system). The last clean-clone run, of commit 9c783f2, whose changes to what CI runs since 23c117f are comments in spice/capbank.spice, which the circuit stamp leaves out, and the crossing tests, ended with the same verdicts and supply_step at 2.32% in 22.3 minutes and 147.9 CPU-minutes (8776 s user and 96 s system, timed by the shell's time), the spec group in 1124 s and the faults in 135 s. A 2-core machine would need about 74 minutes for that CPU. The dearest benches, by the wall time of their runs summed:

| Bench | Runs | Summed wall time (s) | Longest run (s) |
|---|---|---|---|
| startup | 6 | 1164 | 351 |
| powerup | 3 | 844 | 303 |
| mismatch | 40 | 677 | 22 |
| step | 12 | 557 | 64 |
| ramp | 3 | 530 | 195 |

The longest single run is the cosim bench's (433 s), the start-up to ready with the routed nap_ctrl as transistors beside the co-simulated one, which signoff starts first.


## Drawn core

layout/nap_core.tcl draws nap_core in Magic from the kit's device generators, and `make layout` writes build/layout/nap_core.gds. The five stages sit in a row in the folded order n0, n4, n1, n3, n2, so no ring track spans more than two slices. Each slice holds one stage, the level shifter's input devices (the real ones on n0, load copies elsewhere) and the node's bank above them. The bank is a 4 x 4 grid of pairs, with the sixteenth pair and a ring of units around the grid as dummies on vss. The pairs of a bit sit together: bit 3 fills the two columns left of the node drop, bit 2 the right half of the two upper pair rows, and bits 1 and 0 and the dummy the right half of the two lower ones. Units are turned a quarter, so the top plates of a row join in met4 and one drop per slice takes the node down to its stage. Each bit of a bank has one switch. The upper units of a bit share their bottom plates through narrow met3 straps, so a middle net needs no track. The switches of bits 0 to 2 sit in the gap beside one of their upper units, with the drain straight on its bottom plate contact. A met1 spine joins the two blocks of bit 3 to its switch in the band between the two middle rows of lower units, where the code lines run. The fine bank takes eight former dummy sites, the sixteenth pair's place and the shared dummy column beside it, each fine bit in the slice of its own node: fine 0 on n2 (a 2 x 1.9 um unit over 2 x 2 and 2 x 2.5 um in parallel), fine 1 on n3 (2 x 2.2 over 2 x 2 um), fine 2 on n4 (one 2 x 2.35 um unit switched at its bottom plate) and fine 3 on n1 (two 2 x 2.3 um units on one plate strap). A step on one node of five moves the frequency a fifth as much as on all of them, which is what makes a step of 0.4% from a unit near the kit's smallest. The two high bits have no lower unit, so their off state is only their middle net's 2 to 4 fF. The level shifter's latch and output stage sit below the n0 slice.

The figures below are from `signoff extract signoff/nap_core.toml nap_core` of the committed script, summing each net's extracted capacitors.

| Figure | Value |
|---|---|
| area | 110.3 x 84.9 um, 9366 um2 |
| MIM units | 300, of which 142 are dummies and 8 the fine bank's |
| wiring a ring node (extracted) | 29.6 to 30.9 fF, of which 10.9 to 11.7 fF to vss |
| estimate that the schematic carried | 8 fF a node |
| middle net of bits 0 to 3 (extracted), a pair | 2.0, 1.5, 1.5 and 1.6 fF to vss, 0.1 to 0.4 fF to the other middle nets, 0.7, 1.1, 0.9 and 0.9 fF to the ring node |
| middle net of fine 0 to 3 (extracted) | 3.9, 2.9, 2.1 and 3.7 fF in all, of which 2.9, 1.7, 1.1 and 1.7 fF to vss |

The rest of each node's wiring couples it mostly to its own middle nets and switches with the code. The five nodes agree within 4.4%. The wiring is almost four times the schematic's estimate, which is why the bank's upper unit and the ring stage grew (see doc/failures.md).

![nap_core layout](doc/plots/layout.png)

The picture is drawn by doc/plots/layout.py from the GDS that `make layout` writes (`make plots`).

Magic's device generators give every device cell an abutment box, which Magic writes to the GDS as a prBoundary shape. The extraction flattens the GDS into one cell, so each of the 450 devices redefined that cell's boundary, and the extraction log repeated "Error while reading cell flat" for each. The script drops the boxes once the devices are placed. `signoff extract signoff/nap_core.toml nap_core` then logs no error and writes the same netlist, and the DRC and LVS of signoff/nap_core.toml pass on the new GDS.

## Enable controller

nap_ctrl (rtl/nap_ctrl.sv) sets reg_en as soon as en rises, synchronises en to clk_ls, counts 80 ring cycles with a Gray-coded counter that steps on every second edge and then opens the kit's clock gate (sky130_fd_sc_hd__dlclkp_1) for gclk, in a low phase of clk_ls. A second clock gate passes clk_ls to the counter only at its count edges. When en falls the gate closes first, and reg_en falls only once every flop is back at its reset value. reg_en comes from a latch that is open while clk_ls is low, so it falls in a low phase and the level shifter's clear never cuts a high phase of clk_ls short. por_n clears every flop and that latch asynchronously, so the regulator stays off and clk stays low while it is low. A system loads tap and code from its fuses before it releases por_n, or while en is low. doc/nap_ctrl.md gives the sequences, the special cases and the choice of the count.

The stock flow routes it into 81 kit cells (13 flops, a latch and 2 clock gates, 932 transistors, 880 um2 with the tap cells) with no clock tree and no port buffers. It is timed at the fastest clk_ls that any tap and code gives at fast_hot, 443.9 MHz at tap 7 and code 0 (fastest bench), at the slow and fast libraries with a 5% derate. spice/make_nap_ctrl.py writes the routed netlist as spice/nap_ctrl.spice, and the flow bench fails when the committed file no longer matches.

## Model

napring/model.py gives f = 1/(2 N tp), with N = 5 and an alpha-power stage delay whose threshold, mobility and node capacitance move with rail, temperature, code and fine. Its ten parameters are fitted to 72 runs of the extracted nap_core on a bench rail at the corner, and the fit leaves 0.19 to 0.36% on its own runs. The model's rail is the divider's design value, so a slip in the regulator shows as disagreement. The model finds the temperature-independent rail of every process for the trim table, and `make sweeps` runs the long temperature sweeps, the Monte Carlo and a population across the process range on it (doc/sweeps.md).

## Benches

Every bench runs the whole circuit with the 100 fF load on clk. The reference arrives through 10 kOhm and 1 pF, the bias from a current source with 10 MOhm and 1 pF, and en and por_n each through a kit inverter driven by a 100 ps edge. Frequency and duty are measured at clk over the last 10 periods of a settled window, and over the last 20 in the start-up runs.

The frequency benches run with nap_ctrl idle after ready. There only its clock gate switches, so those decks keep that kit cell, drive reg_en and ready from en through kit buffers and put nap_ctrl's other clock pins on clk_ls as 18.4 fF (napring/bench.py). Each run starts from the rail, pass gate, Miller node and driver gate that trim/settled.csv gives for its corner, tap, supply, temperature, code and mismatch sample, and from alternate ring nodes. These regulator state nodes are listed once, in `STATE` in napring/bench.py, which the table's columns, the deck's `.ic` and the settle test follow. Its window of 10 periods must have halves that agree within 0.01%, and between them the rail, the pass gate and the Miller node must move less than 25 uV and the driver gate less than 10 uV. The state nodes' limits are half of what the earlier window of 20 periods had, so they bound the same rate of move. The halves kept their 0.01%, so they pass twice the rate of frequency drift that they did, and the rail's limit bounds the drift that comes through the rail to 0.005%. The rail stands still at a turn of the regulator's ringing, but the driver gate, where the OTA integrates the rail's error, moves fastest there. A window that misses this runs on in 25 ns steps, and the bench fails after 600 ns, so a stale table costs time and never a figure. The table carries a stamp of the circuit it was made from, a hash of the netlists that nap_ring includes, layout/nap_core.tcl, the cells, SPICE settings and corners of the sign-off configuration and the settled deck's own parts, leaving out the solver (KLU, which gives the same states to its round-off). A run whose circuit has another stamp ignores the table, says so in one comment line and settles from guessed voltages, and a table without a stamp fails. `make settled-check` runs the supply bench at typical from the table and from the table offset by +15 mV of rail, -30 mV of every other state node and +3% of frequency, and fails when any of its figures differ by more than 0.01% (doc/failures.md). These runs take 40 ps steps, which put code 8 at typical 0.02% below its 20 ps frequency. The ramp and step benches take 80 ps steps, because they compare periods within one run, and the settled period there lies 0.06% below its 40 ps value at typical. The code search starts at the code whose tabulated frequency lies nearest 200 MHz and steps at fine 0 until two neighbouring codes bracket it. The fine search then runs over the faster code's 16 fine settings. Its first probe is linear in period between the two codes, with the fine range taken as 1.2 coarse steps, and each later one is interpolated between the settings measured so far, which takes two or three runs. It keeps the setting nearest by measured frequency, or the slower code at fine 0 where that is nearer. A fine setting starts from its code's state in the table, which holds fine 0 alone.

The startup, powerup and current benches run the routed nap_ctrl from enable or power-up. spice/make_nap_ctrl.py writes two views of the same routed netlist: spice/nap_ctrl.spice with every cell as kit transistors, and spice/nap_ctrl_logic.v, the gate-level Verilog of the cells that neither drive an output port nor take clk_ls. napring/cosim.py keeps the other ten cells (the clock gates, the flops and the latch on clk_ls, which also drive gclk, ready and reg_en) as kit transistors and runs the 71 cells of the Verilog in Icarus through ngspice's d_cosim, with the kit's cell models. Bridges switch at half of vdd with an inv_1 delay, and each output into a transistor cell takes the Liberty edge of its driving cell into its real load, at the corner. The cosim bench checks the co-simulated ready time against the all-transistor netlist.

| Bench | Kind | Figures | What it runs |
|---|---|---|---|
| trim | command | error_pct, duty_pct, step_pct | the table tap and the code and fine search at the corner, then the kept setting's two neighbours in frequency, one fine step either side at the kept code, or at fine 0 and 15 the nearest setting of the next code on that side. step_pct is the larger \|f/f(kept) - 1\| of the two |
| model | command | error_pct, total_worst_pct, f_mhz, circuit_mhz, ti_rail_v, range_ratio, fit_worst_pct | nap_core block runs on a bench rail (rails, temperatures, codes and fine settings), the model's fit to them, the model's code and fine at 27 C, then the whole circuit at that setting and the row's temperature. total_worst_pct is the worst of 2000 fixed-seed dies on the corner's law with the whole circuit's mismatch, trimmed at 27 C at the table tap, over -40 to 85 C plus the supply shift (doc/sweeps.md) |
| spread | command | no row | codes 0 and 15 of nap_core on a bench rail, for the model's Monte Carlo in `make sweeps` |
| drift | command | drift_pct, total_pct | the code and fine search at 27 C, then the kept setting at -40, -15, 10, 35, 60 and 85 C. drift_pct is the largest \|f(T)/f(27 C) - 1\| and total_pct the largest \|f(T)/200 MHz - 1\| over those temperatures and 27 C |
| supply | command | shift_pct | code 8 at 1.62 and 1.98 V, at -40, 27 and 85 C |
| ramp | command | ramp_pct | code 8 settled at 1.62 V, then vdd ramping to 1.98 V in 1 us, held 150 ns, back in 1 us and held 150 ns in the same transient. The largest deviation of a clk period from the settled one, rise to rise through half of the instantaneous vdd |
| step | command | step_pct | code 8, vdd stepping by 100 mV in 10 ns and back 400 ns later, up from 1.62 V, down from 1.98 V and both ways from 1.8 V (cases 0 to 3 of the row, one run each), each from its own settled state and run on 120 ns after the return. The largest deviation of a clk period from its case's settled one. A case fails unless its last ten periods lie within 1% of the settled one. Since the run of 219ff39 this is a failure again, where that run only noted it. No step case of that run printed the note, only two of the damping fault's ramp runs. Where the table has no 1.8 V row, those cases start midway between its 1.62 and 1.98 V states |
| mismatch | command | f_code0_mhz, f_code15_mhz, swing_pct | codes 0 and 15 at slow_cold for each of 40 seeds, swing of n0 over the rail and of clk over vdd |
| cosim | command | ready_diff_periods | typical only: the start-up from en at the table tap and code 8, once co-simulated and once with the whole routed nap_ctrl as transistors, both up to ready, side by side |
| startup | command | settle_us, min_phase_pct, stop_pulse_ns, after_ready_pct | the circuit with the co-simulated nap_ctrl from por_n and en rising at code 8, taps 0 and 7, until 40 clk periods after ready, then en falling and on to the stop. after_ready_pct is the largest deviation of a clk period after ready from the final period. It fails if clk rises before ready or runs on after reg_en falls |
| powerup | command | clk_before_por, settle_us, min_phase_pct, por_cut_phase_pct | vdd and references ramping from 0 in 0.5 us with en tied high, tap and code loaded at 0.55 us, por_n released at 0.6 us, table tap and code 8, co-simulated nap_ctrl. Four runs start the level shifter's latch and the clock gate's latch in each of their states (.ic), and count clk edges through half of the instantaneous vdd before the release. One of them runs on for the times from the release, then takes a 3 ns por_n pulse inside a settled clk high phase and runs five clk periods past its return, with clk and ready low (por_cut_phase_pct, no row). ready's return after a whole count is the logic bench's case of por_n while running |
| loop | deck | pm_deg, psr_1m_db, psr_10m_db, psr_100m_db, psr_worst_db, psr_worst_mhz | a running copy gives the ring's average current and capacitance, a second regulator carries them in an .ac loop with the signal injected at vref. A second .ac drives that copy's supply alone for the rail's rejection of vdd, whose worst from 100 kHz to 300 MHz is the supply_rejection row |
| rails | deck | rail0_v, rail7_v, offset_mv, rail_error_mv, step_error_mv | the regulator and tap decoder at DC at each of the eight taps, loaded with the ring's current from the square law of the loop bench's first guess. step_error_mv is the tap_step row, the largest error of a step between neighbouring taps against 50 mV, and rail_error_mv the largest error against the divider's design rail (no row) |
| current | command | idd_ua | the code and fine search, then the co-simulated start-up from en at the kept setting, mean vdd current over 200 ns from 50 ns after ready |
| logic | command, no corners | failures, reset_unknowns | nap_ctrl's self-checking testbench around a behavioural ring and its reset test, both in Icarus on the RTL (doc/nap_ctrl.md) |
| flow | command, no corners | route_violations, setup_slack_ns, hold_slack_ns, latch_borrow_ns, after_latch_slack_ns | nap_ctrl through the kit's stock OpenROAD flow, timed one corner at a time at slow and fast with a 5% derate, with the time that reg_en's latch borrows and the slack of the path after it (no row), and a check that spice/nap_ctrl.spice matches the routed netlist |
| jitter | command | period_jitter_ps, rail_ps, stage_ps | an estimate from .noise of the regulated rail (ring as its averaged load) and of n0 of the extracted core held at its switching point, with edge slopes and df/dV from nap_core on a bench rail (doc/jitter.md) |
| range, op, cpu, tuning | command, deck | review and plot figures | no row; run by `make review` and `make plots` |
| settled | command | no row | the settled states of trim/settled.csv at the three corners and for the 40 mismatch samples, run by `make settled` |
| settled_check | command | no row | the supply bench at 1.62 and 1.98 V from the settled table and from the table offset, run by `make settled-check` |
| fastest, ctrl_idle, edges | command | review figures | no row; run by `make review`: code 0 at the table tap and tap 7 at clk_ls with the reg_en lead that the clear needs and the fastest period from en rising at tap 7, the routed nap_ctrl alone at 200 MHz after ready, and clk_ls from en rising at the trimmed setting and the start-up row's taps (doc/nap_ctrl.md) |
| core | command, in signoff/nap_core.toml | f_code0_mhz, f_code15_mhz, range_ratio, swing_pct | nap_core alone on a bench rail at the table tap (1 Ohm and 10 pF), codes 0 and 15, with nap_ctrl's clock pins and wire as 27.6 fF on clk_ls |

benches/crossings/crossings.toml adds the crossings of the corner ranges to the same benches. CI never runs it. Its runs, made before nap_ctrl was put in, are in doc/crossings.md.

## Commands

| Command | What it does |
|---|---|
| `make` | the main job: the whole circuit at typical, trimmed by the code search, printing the trimmed frequency, error and duty at clk, then the supply current from enable |
| `make test` | the unit tests, the layout, then `signoff run` on every configuration in signoff/ (nap_core's beside nap_ring's, two runs at a time) and the pending list |
| `make layout` | draws nap_core into build/layout/nap_core.gds |
| `make taps` | rewrites trim/taps.csv from the ring model, fitted to block runs of the extracted nap_core at each process |
| `make sweeps` | the long temperature sweeps and the Monte Carlo on the model, recorded in doc/sweeps.md |
| `make logic` | nap_ctrl's testbench and reset test in Icarus |
| `make flow` | nap_ctrl through the stock flow, its slacks and the check of its SPICE view |
| `make nap_ctrl` | routes nap_ctrl afresh and rewrites spice/nap_ctrl.spice and spice/nap_ctrl_logic.v from the routed netlist |
| `make settled` | rewrites trim/settled.csv from the settled bench |
| `make settled-check` | the supply bench at typical from the settled table and from the table offset, whose figures must agree within 0.01% |
| `make plots` | the tuning curves and the layout picture in doc/plots |
| `make datasheet-plots` | the drift, start-up, supply response and supply rejection curves of the datasheet, after `make sweeps` and `make signoff` |
| `make review` | the design review's runs (phase margin at slow_cold, current, code range, operating point, CPU time, the fastest clk_ls, nap_ctrl's idle current and the start-up edge table) |

`.ci/run` installs the Python packages, checks for the tools below and calls `make test` with an empty HOME.

## Tools

- ngspice 45 with its shared library (libngspice), Magic, and the sky130A PDK under PDK_ROOT. `make plots` also needs the klayout module in $PYTHON_EXE.
- Icarus Verilog 13, Yosys with read_slang built in, and OpenROAD with the OpenROAD flow scripts under FLOW_HOME, for nap_ctrl.
- `signoff`, the project's sign-off command, which the project needs and does not contain. It runs every bench at the specification's corners and judges each figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- Python 3.11 with numpy, scipy, spicelib and pytest (requirements.txt). ngspice raw files are read by spicelib, a maintained reader, behind our own checks of the file's structure in napring/raw.py.

## Trim

trim/taps.csv gives the rail tap of each process corner that the kit models. `make taps` writes it with trim/make_taps.py. For each process it runs the extracted nap_core from a bench rail at every tap's rail and five temperatures, fits the model's stage delay to those runs (napring/model.py), and takes the tap nearest to the rail where the model's code 8 curves at -40 and 85 C cross. It also checks the model's crossing against the runs' own. The benches read the table through the corner's process.

| Process | Tap | Rail (V) | Temperature-independent rail (V) |
|---|---|---|---|
| tt | 4 | 1.20 | 1.1779 |
| ss | 5 | 1.25 | 1.2665 |
| ff | 2 | 1.10 | 1.1002 |
| sf | 7 | 1.35 | 1.3376 |
| fs | 2 | 1.10 | 1.0939 |

The typical rail lies 2.9 mV past the middle of taps 3 and 4. The schematic core, with no wiring, put it at 1.169 V and tap 3, and both taps meet the drift row at typical (0.84% at tap 3, 0.64% at tap 4).

The skewed corners sit far from the typical rail, and sf is at the top of the tap range. An sf die at the typical tap would run 146 mV below its own temperature-independent rail, where the ring's frequency moves with temperature (we did not simulate that case), so production must pick the die's row first. We expect the test to classify each wafer from its scribe-line process monitors (nfet and pfet saturation current), taking the nearest of the five corners, and to write that row's tap. Where a hot test insertion exists, the row can be checked on the die itself: run code 8 at 27 and 85 C at the candidate taps and keep the tap with the smaller change. Code and fine are then trimmed at 27 C: first the code at fine 0, to the two codes that bracket 200 MHz, then fine at the faster of them.

In the benches the code is found at fine 0 within one ngspice session until two neighbouring codes bracket 200 MHz, and the fine search then runs over the faster code's 16 fine settings (napring/search.py, see Benches). The setting nearer 200 MHz by measured frequency is kept.

## Open items

signoff/pending lists everything that is not met or not built, and CI prints it after every run. Every row of the specification is met, with the extracted core, and signoff/nap_core.toml ends SIGNOFF PASS. The pending list holds the two-ring mode, which comes after the specification's rows, the project's supply step row, missed at slow_cold with its analysis, and the production tap rule, under which 86% of the model's population across the process range holds 2% (doc/sweeps.md), so signoff/nap_ring.toml ends SIGNOFF OPEN. The fine bank closes the trim step at the three corners, and the design review keeps that case open for the population.

The five planted faults are patches in tests/faults/, each applied by signoff to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| tapdec_t3_parallel_nfets | the T3 gate of the tap decoder has its TAP1 and TAP0 nfets in parallel, so taps 1 and 2 give the rail of tap 3 | tap_step at every corner (99 mV against 0.53 mV, the rails bench on a patched copy at the three corners) |
| divider_segment_length | one divider segment typed 3.87 um long in place of 8.37 um, so the rail sits 8 mV high at tap 4 | tap_step at every corner (9.1 mV against 0.53 mV, the same way) |
| layout_spine_via | bit 3's middle spine loses its via1 onto the sheet taps in layout/nap_core.tcl | LVS of nap_core |
| ctrl_running_sync_clear | nap_ctrl's running flop gets a synchronous clear, so reg_en is unknown after power-up with en low | the reset test in Icarus (logic_reset) |
| regulator_damping_to_vdd | the regulator's 20 kOhm damping resistor xra returns to vdd in place of vss, so the driver gate takes vdd's moves through its 2 pF of damping capacitance | supply_rejection, +2.2 and +3.6 dB at typical against -21.7 and -22.9 dB (loop bench at taps 7 and 0, one run each way). In the run of 219ff39, where it was aimed at supply_ramp, the ramp read 4.36 to 6.48% against 0.35 to 0.62% |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, nap_ring.spice on top, and nap_ctrl.spice written from the routed netlist by make_nap_ctrl.py |
| rtl/ | nap_ctrl in SystemVerilog, and its testbenches in rtl/tb/ |
| flow/ | nap_ctrl's configuration, constraints and scripts for the stock flow |
| benches/ | the sign-off benches (plain decks and command benches), and the regulator's design decks in benches/blocks/ |
| napring/ | measurement, raw file reading, code search, the ngspice session and the bench decks |
| trim/ | the trim table and its generator |
| layout/ | the Magic script that draws nap_core |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review, design failures, crossings, plots and their scripts |
| tests/ | unit tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
