# Period jitter estimate

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the period jitter of nap-ring is an estimate from two .noise analyses at fixed operating points. The jitter bench (benches/jitter.py) runs them at every corner and prints period_jitter_ps with its parts. Its output says that the figure is an estimate, and the specification holds it to a stretch row of 5 ps rms.

## Method

Two independent sources move a period. Noise on the regulated rail moves the ring's frequency, and the noise of the ring stages moves each edge.

- Rail noise. The regulator with its divider at the corner's table tap and the tap decoder carry the ring as an averaged load, a DC current and a capacitor of I/(V f), as in the loop bench. The .noise output is v(rail), with the input at the vref source, which reaches the regulator through the bench's 10 kOhm and 1 pF.
- Rail sensitivity. The ring's df/dV (kvco) comes from two runs of nap_core on a bench rail 25 mV below and above the table tap's rail.
- Stage noise. nap_core is copied from the sign-off netlist, which is its Magic extraction, with the ring nodes added as ports. Bench sources hold n1 to n4 at the ring's switching point (the operating point where every node of an odd ring sits) and n0 is left free. n0 therefore keeps its driving stage, the next stage's gates, its bank at the code, the level shifter and its extracted wiring. The .noise output is v(n0).
- Edges. A 200 ns run of nap_core on a bench rail at the table tap gives the frequency f0, the ring's mean rail current and the slopes of n0. Each slope is taken between the switching point minus and plus 10% of the rail and averaged over 20 periods. The code is the one nearest to 200 MHz on that bench rail, found by the trim benches' bisection.

Both .noise decks set `.option sparse` after the sign-off header, because ngspice refuses .noise under KLU. The bench fails if ngspice reports another solver, if the sources of the rail noise do not add up to the total, or if any res_high_po of the divider is missing from the noise sources or makes no noise.

## Formula

We follow J. A. McNeill, "Jitter in ring oscillators", IEEE Journal of Solid-State Circuits, 1997. A noise voltage at a crossing moves the edge by that voltage over the edge's slope, and independent edges add in power. A period of an N-stage ring holds N rising and N falling edges, and N is 5.

```
stage^2  = N * v_node^2 * (1/slope_rise^2 + 1/slope_fall^2)
v_node^2 = integral of S_n0(f) df, f0 to 100 GHz

rail     = kvco / f0^2 * sqrt(integral of S_rail(f) * sinc^2(f/f0) df, 1 kHz to 10 GHz)

period   = sqrt(rail^2 + stage^2)
```

Node noise slower than f0 moves both crossings that bound a period alike, so the node's band starts at f0. Extending it to 1 THz adds about 2% to the node's noise power at typical. The rail term is the frequency shift kvco v turned into a period shift, where v is the rail noise averaged over one period. That average weights the rail's spectrum by sinc^2(f/f0). The band starts at 1 kHz, because slower wander shows as drift over a record of 1 ms.

## Results

The figures come from the jitter bench in the `.ci/run` named in the README, at the three corners of the specification. nap_core is its capacitance-only extraction, and the regulator and tapdec are schematics. The bench takes about 1.5 CPU minutes a corner, most of it in the six or seven 200 ns runs of nap_core.

| Figure | Unit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| tap | | 4 | 5 | 2 |
| code nearest to 200 MHz on the bench rail | | 7 | 1 | 13 |
| f0 | MHz | 203.25 | 200.65 | 201.32 |
| ring current from the rail | uA | 225.5 | 201.0 | 225.0 |
| kvco | MHz/V | 378.7 | 433.5 | 358.2 |
| rail noise averaged over a period | uV rms | 380.7 | 302.3 | 468.7 |
| share of the divider's res_high_po in it | % | 2.0 | 2.6 | 1.7 |
| switching point | V | 0.662 | 0.671 | 0.615 |
| n0 noise from f0 | uV rms | 250.7 | 105.6 | 324.7 |
| n0 slope, rising and falling | V/ns | 1.39, 2.12 | 1.58, 2.60 | 1.13, 1.72 |
| rail part | ps rms | 3.49 | 3.25 | 4.14 |
| stage part | ps rms | 0.48 | 0.17 | 0.77 |
| period jitter (estimate) | ps rms | 3.52 | 3.26 | 4.21 |

The estimate meets the 5 ps stretch row at every corner, with less room than the first regulator left (1.88 to 2.03 ps). The rail part dominates everywhere. Its noise lies mostly between 1 and 10 MHz, above the loop's crossover, where the regulator's nfet mirror puts its noise current on the driver gate and the loop no longer suppresses it. In a .noise of the regulator at typical (design deck, not committed, 1 kHz to 1 GHz without the period weighting), the nfet mirror gives 45% of the rail noise power (x8 30%, x7 16%), the bias diode 8%, the nfet driver 8%, the input pair 10% and the damping resistor on the driver gate 3%. doc/failures.md gives the sizing that brought fast_hot from 5.2 ps back under the limit.

## Limits of the estimate

- The stage part is the small-signal noise of a stage held at its switching point, where the stage's nfet sits near its threshold. Its gate is at 0.66 V against a threshold of 0.56 V at typical, and at 0.67 V against 0.69 V at slow_cold, and it carries 20 uA and 3 uA there. During a real edge the driving device has its full gate drive and carries far more current and noise, so the stage part is low, most of all at slow_cold. To take the total to 5 ps, the stage part would have to be 6 times larger at fast_hot, 10 times at typical and 26 times at slow_cold.
- Edges are taken as independent. The ring's impulse sensitivity and any correlation between stages are not modelled.
- The reference is a quiet 0.9 V source behind 10 kOhm. A real reference's noise reaches the rail inside the loop's bandwidth multiplied by about rail/vref, 1.2 to 1.4 at the taps of the three corners.
- Noise on vdd and ground, and coupling from the clock buffer, are left out.
- The level shifter and clkbuf add their own edge noise at clk. The estimate is for n0.
- Only the nominal sample was run, without mismatch.
- Long-term jitter and phase noise are not estimated.
