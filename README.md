# nap-ring

nap-ring is a crystal-free 200 MHz clock IP for an industrial microcontroller on SKY130. A five-stage inverter ring runs from its own regulated rail, and the rail is held at the supply where the ring's frequency does not move with temperature. A 4-bit bank of MIM capacitor pairs on every ring node trims the frequency at 27 C, so the rail never has to leave that point. A cross-coupled level shifter restores 1.8 V swing and an inverter buffer drives the clk pin.

This is the first circuit. Every block is hand-written SPICE on the kit's 1.8 V devices and is simulated as a schematic with estimated wire loads. The enable controller, the layout and the model are not built yet (see Open items below).

## Block diagram

```
        vref   ibias   en (reg_en)        tap[2:0]
          |      |      |                     |
      +---v------v------v-----+  t[7:1]  +----v---+
      | regulator             |<---------| tapdec |
      |  ota5t, pfet pass,    |          +--------+
      |  Miller C, MIM decap, |
      |  res_high_po divider  |
      +-----------+-----------+
                  | rail, 1.00 to 1.35 V
      +-----------v-------------------------+
      | nap_core                            |<-- code[3:0]
      |  ring5 + 5 x capbank + levelshift   |
      +-----------+-------------------------+
                  | clk_ls, vdd swing
            +-----v-----+
      en -->| clkbuf    |--> clk (100 fF)
            | NAND, 3 x |
            +-----------+
```

In this first circuit en drives the regulator enable directly and clkbuf gates clk with a NAND on en.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high runs the regulator and passes the clock, low grounds the rail and holds clk low |
| tap[2:0] | input | rail = 1.00 V + 50 mV x tap, set per process corner from the trim table, changed only while en is low |
| code[3:0] | input | capacitor steps added on every ring node, 0 is the fastest, changed only while en is low |
| vref | analog input | 0.9 V reference, a gate input only |
| ibias | analog input | 5 uA sunk into a diode-connected nfet |
| clk | output | 1.8 V clock into a 100 fF load |

## Results

Every figure below comes from the schematic (no layout exists yet), from one `signoff run signoff/nap_ring.toml` of the circuit and benches as committed here, copied from its spec/table.md. The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, res and cap high, 1.62 V, -40 C) and fast_hot (ff, res and cap low, 1.98 V, 85 C).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trimmed clock within 2% of 200 MHz at typical | at most 2 | 0.73019 | % | typical | 0.73019 | 0.73019 | met on the schematic |
| some code within 2% of 200 MHz (extracted core) | at most 2 | 1.6756 | % | slow_cold | 0.081398 | 1.6756 | met on the schematic |
| duty cycle at the trimmed code (extracted core) | at least 45, at most 55 | 48.154 | % | fast_hot | 48.154 | 51.757 | met on the schematic |
| drift from -40 to 85 C after trim (extracted core) | at most 2 | 0.42308 | % | slow_cold | 0.3422 | 0.42308 | met on the schematic |
| drift from -40 to 85 C after trim, stretch | at most 1 | 0.42308 | % | slow_cold | 0.3422 | 0.42308 | met on the schematic (stretch) |
| frequency shift from 1.62 to 1.98 V | at most 0.5 | 0.20006 | % | slow_cold temp=85 | 0.0087348 | 0.20006 | met on the schematic |
| ring node and output swing, share of their rails | at least 90 | 101.02 | % | slow_cold sample 38 | 101.02 | 101.09 | met on the schematic |
| code 0 frequency | at least 200 | 202.03 | MHz | slow_cold sample 40 | 202.03 | 211.64 | met on the schematic |
| code 15 frequency | at most 200 | 122.2 | MHz | slow_cold sample 23 | 116.4 | 122.2 | met on the schematic |
| enable to output within 1% of its final frequency | at most 2 | 0.77935 | us | slow_cold tap=7 | 0.47215 | 0.77935 | met on the schematic |
| regulator loop with the ring as its averaged load | at least 50 | 59.922 | deg | slow_cold tap=0 | 59.922 | 78.097 | met on the schematic |
| supply current with the 100 fF load | at most 400 | 225.75 | uA | typical | 225.75 | 225.75 | met on the schematic |
| model frequency against the transistors | at most 1 |  | % |  |  |  | not measured |
| estimated period jitter from .noise | at most 5 |  | ps |  |  |  | not measured (stretch) |
| drawn core area | no limit |  | um2 |  |  |  | not measured (stretch) |
| self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing violations of the stock flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |

The trim bench kept code 5 at typical, 1 at slow_cold and 15 at fast_hot, so the fast corner uses the last code and slow_cold's mismatch samples need code 0 to stay above 200 MHz (see doc/failures.md).

![Tuning curves](doc/plots/tuning.png)

The tuning curves above are from the schematic, drawn by `make plots` from the tuning bench at each corner's table tap.

One settled 200 ns transient of the whole circuit takes 82 CPU seconds per simulated microsecond at typical (the cpu bench, run by `make review`). The sign-off run took 887 s of wall time on 8 cores in the run that made the table, and 1849 s in a later `.ci/run` on a clean clone, which gave the same figures. The whole `.ci/run` took 31 minutes.

## Benches

Every bench runs the whole circuit with the 100 fF load on clk. The reference arrives through 10 kOhm and 1 pF, the bias from a current source with 10 MOhm and 1 pF, and en through a kit inverter driven by a 100 ps edge. Frequency and duty are measured at clk over the last 20 periods, and the frequency benches start from the settled rail, pass gate, Miller node and ring nodes.

| Bench | Kind | Figures | What it runs |
|---|---|---|---|
| trim | command | error_pct, duty_pct | the table tap and the code search at the corner |
| drift | command | drift_pct | the code search at 27 C, then the largest \|f(T)/f(27 C) - 1\| at -40, -15, 10, 35, 60 and 85 C |
| supply | command | shift_pct | code 8 at 1.62 and 1.98 V, at -40, 27 and 85 C |
| mismatch | command | f_code0_mhz, f_code15_mhz, swing_pct | codes 0 and 15 at slow_cold for each of 40 seeds, swing of n0 over the rail and of clk over vdd |
| startup | deck | settle_us | the circuit from en rising at code 8, taps 0 and 7, until every period lies within 1% of the final one |
| loop | deck | pm_deg | a running copy gives the ring's average current and capacitance, a second regulator carries them in an .ac loop with the signal injected at vref |
| current | command | idd_ua | the code search, then 1 us from en rising, mean vdd current over the last 200 ns |
| range, op, cpu, tuning | command, deck | review and plot figures | no row; run by `make review` and `make plots` |

## Commands

| Command | What it does |
|---|---|
| `make` | the main job: the whole circuit at typical, trimmed by the code search, printing the trimmed frequency, error and duty at clk, then the supply current from enable |
| `make test` | the unit tests, then `signoff run` on every configuration in signoff/ and the pending list |
| `make taps` | rewrites trim/taps.csv from rail sweeps of the ring block |
| `make review` | the design review's runs (phase margin at slow_cold, current, code range, operating point, CPU time) |

`.ci/run` installs the Python packages, checks for the tools below and calls `make test` with an empty HOME.

## Tools

- ngspice 45 with its shared library (libngspice), and the sky130A PDK under PDK_ROOT.
- `signoff`, the project's sign-off command, which the project needs and does not contain. It runs every bench at the specification's corners and judges each figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- Python 3.11 with numpy, spicelib and pytest (requirements.txt). ngspice raw files are read by spicelib, a maintained reader, behind our own checks of the file's structure in napring/raw.py.

## Trim

trim/taps.csv gives the rail tap of each process corner. trim/make_taps.py writes it from sweeps of nap_core over its rail at -40 and 85 C, taking the tap nearest to where the two frequency curves cross. The benches read it through the corner's process. The capacitor code is found in each bench by a bisection over the 16 codes within one ngspice session, after which both codes that bracket 200 MHz are simulated and the nearer by measured frequency is kept.

## Open items

signoff/pending lists everything that is not met or not built, and CI prints it after every run. In this first circuit every binding row that has a bench is met on the schematic. The model and its agreement row, the jitter estimate, the enable controller with its logic bench and flow rows, the drawn core, the four planted faults, the two-ring mode and the datasheet are not built yet. The rows marked "extracted core" are met on the schematic only, because nap_core is not drawn yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, nap_ring.spice on top |
| benches/ | the sign-off benches (plain decks and command benches), and the regulator's design decks in benches/blocks/ |
| napring/ | measurement, raw file reading, code search, the ngspice session and the bench decks |
| trim/ | the trim table and its generator |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures |
| tests/ | unit tests and their inputs in tests/cases/ |
