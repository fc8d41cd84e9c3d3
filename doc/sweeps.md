# Model and long sweeps

The ring model gives the frequency of nap_core from its rail, temperature and code. It is fitted at each process or corner to runs of the extracted core alone, and it carries the sweeps that are too long for the transistor benches: every 5 C from -40 to 85 C at every process, and Monte Carlo on a block-level mismatch spread.

## The model

The ring runs at f = 1/(2 N tp) with N = 5. The stage delay is written as an alpha-power law:

tp = tp0 (C/C0) (V/1.2 V) (T/T0)^m ((1.2 V - Vt0) / (V - Vt(T)))^alpha

- C/C0 = 1 + aV (V - 1.2 V) + aT (T - 27 C) + s code is the node capacitance. The fixed part (device and off-pair capacitance) grows with rail and temperature, and every code step adds the same share s.
- Vt(T) = Vt0 - k T0 ((T/T0)^q - 1)/q is a threshold that falls as a power of the absolute temperature, with slope k at T0 = 300.15 K.
- (T/T0)^m carries the mobility.

These are nine parameters: tp0, s, aV, aT, Vt0, k, q, alpha and m. They are fitted by least squares on log(tp). The runs put nap_core on an ideal rail, with reg_en and the code pins driven through 1 kOhm from their levels and 10 fF on clk_ls. Each run starts from the ring's .ic, drops two periods and measures four at n0, in 20 ps steps as in the whole-circuit benches.

The form was chosen on 240 block runs at typical (eight rails, five temperatures, six codes), on which it leaves 0.35%. A single alpha-power law with a linear threshold and a fixed step per code left 1.8%. With the law above, a linear threshold (q = 1) leaves 1.0%, and dropping aV or aT leaves 1.0% or 0.8%. The capacitance terms are needed because the ring's temperature coefficient moves with the code: at 1.2 V and typical, code 0 loses 2.4% from -40 to 85 C and code 15 loses 0.6%. The law's largest residuals sit at codes 7 and 8 (model 0.25% fast) and at codes 0 and 15 (0.2% slow), a bow in the code that no bit weighting removes.

The model's rail is the divider's design ratio times vref, 1.00 V + 50 mV x tap at 0.9 V. The regulator is not modelled, so any error of the regulated rail shows up as disagreement with the transistors.

| Process | tp0 (ps) | s | aV (1/V) | aT (1/K) | Vt0 (V) | k (mV/K) | q | alpha | m |
|---|---|---|---|---|---|---|---|---|---|
| tt | 370.1 | 0.0468 | 0.178 | 3.61e-4 | 0.522 | 0.845 | 0.41 | 1.91 | 0.66 |
| ss | 464.9 | 0.0475 | 0.189 | 3.63e-4 | 0.578 | 0.902 | 0.41 | 1.91 | 0.67 |
| ff | 297.3 | 0.0461 | 0.165 | 3.44e-4 | 0.464 | 0.817 | 0.34 | 1.91 | 0.67 |
| sf | 410.8 | 0.0479 | 0.171 | 3.55e-4 | 0.566 | 1.094 | 0.38 | 1.87 | 0.73 |
| fs | 357.3 | 0.0458 | 0.181 | 3.64e-4 | 0.554 | 0.717 | 0.39 | 1.83 | 0.65 |

## Agreement with the transistors

The model bench fits the law at its corner to 48 block runs (rails 1.00, 1.15, 1.25 and 1.35 V, temperatures -40, -10, 27 and 85 C, codes 0, 7 and 15). It then trims the code on the model at 27 C, as the code search would, and runs the whole circuit at that code, at the trim table's tap and the row's temperature. The error is 100 |f_model / f_circuit - 1|, with the model at the design rail. The specification's limit is 1%.

| Corner | Temperature (C) | Code | Model (MHz) | Circuit (MHz) | Error (%) | Rail offset (mV) | Error at the circuit's rail (%) |
|---|---|---|---|---|---|---|---|
| typical | -40 | 8 | 197.893 | 196.973 | 0.467 | -1.28 | +0.193 |
| typical | 27 | 8 | 196.824 | 196.094 | 0.372 | -0.87 | +0.211 |
| typical | 85 | 8 | 195.754 | 195.182 | 0.293 | -0.46 | +0.217 |
| slow_cold | -40 | 1 | 200.580 | 200.061 | 0.259 | -1.46 | -0.058 |
| slow_cold | 27 | 1 | 201.166 | 200.672 | 0.246 | -1.08 | +0.045 |
| slow_cold | 85 | 1 | 200.948 | 200.616 | 0.165 | -0.68 | +0.051 |
| fast_hot | -40 | 13 | 201.554 | 201.086 | 0.233 | -0.75 | +0.062 |
| fast_hot | 27 | 13 | 201.976 | 201.658 | 0.158 | -0.29 | +0.100 |
| fast_hot | 85 | 13 | 201.526 | 201.398 | 0.064 | +0.07 | +0.077 |

The rail offset is the whole circuit's rail, averaged over the last 100 ns, less the design rail. It lies between -1.5 and +0.1 mV and rises by about 0.8 mV from -40 to 85 C at every corner. Taken at the circuit's own rail, the model is within 0.22%, and what remains is the fit's bow at codes 7 and 8 at typical. The regulator's offset therefore accounts for up to 0.27% of the error.

The fits left 0.41% (typical), 0.40% (slow_cold) and 0.48% (fast_hot) on their own runs. Each bench run took 64 to 122 s of CPU for the block runs and 42 to 49 s for the whole circuit. The model picks code 8 at typical, where the code search on the transistors keeps code 7. The two codes lie 1.49% and 1.95% from 200 MHz on the transistors, so 0.4% of model error is enough to swap them.

## Trim table

`make taps` fits the law to 80 block runs of each process that the kit models (code 8 at every tap's rail, codes 0 and 15 at four rails, each at -40, -10, 27, 55 and 85 C). The rails come from the kit's process sections at nominal resistors and capacitors and a 1.8 V supply. The temperature-independent rail is where the model's code 8 frequencies at -40 and 85 C meet, and the tap is the nearest step to it. The crossing of the code 8 runs themselves is printed beside it as a check.

| Process | Largest residual (%) | Crossing of the runs (V) | Model (V) | Model tap | Table tap |
|---|---|---|---|---|---|
| tt | 0.355 | 1.1774 | 1.1775 | 4 | 4 |
| ss | 0.413 | 1.2695 | 1.2677 | 5 | 5 |
| ff | 0.357 | 1.0989 | 1.0988 | 2 | 2 |
| sf | 0.489 | 1.3457 | 1.3363 | 7 | 7 |
| fs | 0.389 | 1.0938 | 1.0947 | 2 | 2 |

The model keeps every tap of the table. The crossings of the runs agree with the table's within 0.2 mV. The model's rail is 9 mV low at sf, where the crossing lies at the top of the fitted range, and within 2 mV elsewhere. Note that the typical rail lies only 2.5 mV past the middle of taps 3 and 4, so a model error of that size would move it.

The temperature-independent rail depends on the code. In the 240 runs at typical it lies at 1.150 V for code 0, 1.177 V for code 8 and 1.188 V for code 15, so a die trimmed at code 0 sits 28 mV from its own point.

## Drift every 5 C

Each process is trimmed on the model at 27 C at its table tap, then run every 5 C from -40 to 85 C at that code. Drift is the largest |f(T)/f(27 C) - 1|.

| Process | Tap | Code | f at 27 C (MHz) | Trim error (%) | Drift (%) | Worst at (C) | 2% row | 1% stretch |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 8 | 196.64 | 1.68 | 0.529 | 85 | met | met |
| ss | 5 | 4 | 199.57 | 0.22 | 0.368 | -40 | met | met |
| ff | 2 | 9 | 198.56 | 0.72 | 0.253 | -40 | met | met |
| sf | 7 | 12 | 201.10 | 0.55 | 0.303 | 85 | met | met |
| fs | 2 | 3 | 200.68 | 0.34 | 0.610 | 85 | met | met |

The same sweep at the three sign-off corners, with each corner's own fit, is set against the drift bench below, in percent from 27 C. For the comparison the model runs at the code that the drift bench kept on the transistors (code 7 at typical), at the drift bench's temperatures.

| Corner | Code | Source | -40 C | -15 C | 10 C | 35 C | 60 C | 85 C | Drift (%) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 7 | model | +0.606 | +0.391 | +0.163 | -0.078 | -0.332 | -0.596 | 0.606 |
| typical | 7 | drift bench | +0.512 | +0.327 | +0.145 | -0.061 | -0.320 | -0.639 | 0.639 |
| slow_cold | 1 | model | -0.292 | -0.117 | -0.024 | +0.001 | -0.030 | -0.108 | 0.292 |
| slow_cold | 1 | drift bench | -0.278 | -0.122 | -0.028 | -0.002 | -0.046 | -0.152 | 0.278 |
| fast_hot | 13 | model | -0.209 | -0.053 | +0.005 | -0.013 | -0.093 | -0.222 | 0.222 |
| fast_hot | 13 | drift bench | -0.322 | -0.162 | -0.039 | +0.015 | -0.027 | -0.182 | 0.322 |

The model follows the transistors within 0.12% at every point. Part of the difference is the rail, which the model holds at its design value while the regulator's rail moves by 0.8 mV over the range.

## Tuning range

The relative tuning range f(0)/f(15) at the table tap falls by about 2% from -40 to 85 C at every process and corner. 200 MHz lies inside the range at every 5 C step everywhere.

| Temperature (C) | tt | ss | ff | sf | fs | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|
| -40 | 1.719 | 1.723 | 1.719 | 1.717 | 1.717 | 1.718 | 1.765 | 1.667 |
| -15 | 1.713 | 1.716 | 1.713 | 1.711 | 1.710 | 1.712 | 1.758 | 1.660 |
| 10 | 1.706 | 1.710 | 1.707 | 1.705 | 1.704 | 1.705 | 1.752 | 1.654 |
| 35 | 1.700 | 1.703 | 1.701 | 1.699 | 1.697 | 1.699 | 1.745 | 1.648 |
| 60 | 1.693 | 1.697 | 1.695 | 1.693 | 1.691 | 1.693 | 1.739 | 1.642 |
| 85 | 1.687 | 1.691 | 1.689 | 1.687 | 1.685 | 1.687 | 1.733 | 1.637 |

The table shows every fifth step of the sweep. The least ratio over all steps is the 85 C value in each column.

## Monte Carlo and low-supply yield

The spread bench runs nap_core alone at its corner's table tap and temperature, codes 0 and 15, for 40 fixed-seed mismatch samples at slow_cold and at typical. Each sample's shift from the samples' mean is taken at both codes, and the model draws 200000 dies from a normal distribution with the samples' covariance. A die is in range when code 0 runs above and code 15 below 200 MHz. At slow_cold (ss, 1.62 V, -40 C) this is the specification's low-supply condition. The trim column draws 20000 dies at 27 C, takes each die's shift linear in the code and trims it as the code search would.

| Corner | Sigma at code 0 (%) | Sigma at code 15 (%) | Correlation | Code 0 (MHz) | Code 15 (MHz) | Code 0 margin (sigma) | Samples in range | Dies in range (%) | Trimmed within 2% (%) | Worst trim (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.667 | 0.699 | 1.00 | 210.81 | 119.43 | 8.1 | 40 of 40 | 100.000 | 98.36 | 2.32 |
| typical | 0.533 | 0.564 | 1.00 | 270.40 | 158.98 | 66.0 | 40 of 40 | 100.000 | 100.00 | 1.73 |

The predicted low-supply yield is 100% of the drawn dies, with code 0 8.1 sigma above 200 MHz and code 15 far below. Note that the block spread leaves out the regulator's mismatch. The whole circuit's 40 samples at slow_cold (the mismatch rows) have a code 0 sigma of 1.0%, half as much again as the block's 0.67%, and put the nominal code 0 margin at about 5.5 sigma.

## Misses and open points

- At slow_cold, 1.6% of the drawn dies trim to more than 2% from 200 MHz, the worst to 2.32%. The trimmed code there is 1, where a step is about 5%, so a die whose frequency falls between two low codes misses the clock row. This is the trim-step case of the design review.
- The block-level spread underestimates the die spread (see above), so both yields are optimistic.
- The model's temperature-independent rail at sf is 9 mV below the runs' crossing. The tap does not change.
- The fits leave up to 0.49% on their own runs (sf), mostly the bow in the code.
- At typical the model and the code search keep neighbouring codes (8 and 7).

## What was run

The model bench was run at the three sign-off corners at -40, 27 and 85 C (nine runs, two at a time), with the extracted core and the other blocks as schematics. The tables of the long sweeps come from the steps of `make sweeps` run one after the other: trim/make_taps.py with two workers (7.7 minutes), the spread bench's nominal runs at typical, slow_cold and fast_hot (2.7 minutes), its 40 samples at typical and slow_cold (3.4 minutes), and doc/sweeps.py. The drift bench was run at the three corners for the comparison. The 240 runs at typical that chose the law's form were a one-off sweep on an equivalent block deck, outside the make targets. A later `make sweeps`, run whole after nap_ctrl's clock pins (19.4 fF with the wire estimate) replaced clkbuf's input pair as the block decks' load on clk_ls, gave the same tables and the same trim table. No mismatch samples were run at fast_hot, and no sweep covers the supply, which the model does not carry because the ring runs from the regulated rail.

| Command | What it does |
|---|---|
| `signoff sim signoff/nap_ring.toml model --corner typical --at temp=27` | one run of the model bench |
| `make taps` | fits each process and rewrites the trim table |
| `make sweeps` | the trim table's fits, the spread bench and the tables above |
