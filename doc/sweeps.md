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
| tt | 365.4 | 0.0475 | 0.193 | 3.87e-4 | 0.528 | 0.830 | 0.42 | 1.90 | 0.64 |
| ss | 458.9 | 0.0484 | 0.189 | 3.69e-4 | 0.584 | 0.891 | 0.41 | 1.89 | 0.66 |
| ff | 293.7 | 0.0466 | 0.191 | 3.82e-4 | 0.472 | 0.798 | 0.35 | 1.91 | 0.64 |
| sf | 405.8 | 0.0485 | 0.190 | 3.88e-4 | 0.570 | 1.078 | 0.38 | 1.87 | 0.71 |
| fs | 352.7 | 0.0467 | 0.187 | 3.80e-4 | 0.561 | 0.705 | 0.40 | 1.81 | 0.63 |

## Agreement with the transistors

The model bench fits the law at its corner to 48 block runs (rails 1.00, 1.15, 1.25 and 1.35 V, temperatures -40, -10, 27 and 85 C, codes 0, 7 and 15). It then trims the code on the model at 27 C, as the code search would, and runs the whole circuit at that code, at the trim table's tap and the row's temperature. The error is 100 |f_model / f_circuit - 1|, with the model at the design rail. The specification's limit is 1%.

| Corner | Temperature (C) | Code | Model (MHz) | Circuit (MHz) | Error (%) | Rail offset (mV) | Error at the circuit's rail (%) |
|---|---|---|---|---|---|---|---|
| typical | -40 | 8 | 199.137 | 198.541 | 0.300 | -2.37 | -0.206 |
| typical | 27 | 8 | 198.171 | 197.616 | 0.281 | -2.50 | -0.184 |
| typical | 85 | 8 | 197.175 | 196.702 | 0.241 | -2.58 | -0.193 |
| slow_cold | -40 | 1 | 202.580 | 202.203 | 0.186 | -2.65 | -0.389 |
| slow_cold | 27 | 1 | 203.182 | 202.640 | 0.267 | -2.80 | -0.257 |
| slow_cold | 85 | 1 | 202.965 | 202.419 | 0.270 | -2.91 | -0.219 |
| fast_hot | -40 | 14 | 196.836 | 195.795 | 0.531 | -1.81 | +0.115 |
| fast_hot | 27 | 14 | 197.480 | 196.384 | 0.558 | -1.88 | +0.182 |
| fast_hot | 85 | 14 | 197.233 | 196.230 | 0.511 | -1.96 | +0.157 |

The rail offset is the whole circuit's rail, averaged over the last 100 ns, less the design rail. It lies between -2.9 and -1.8 mV and falls by 0.15 to 0.26 mV from -40 to 85 C at every corner, in line with the rails deck's -2.5 to -2.8 mV mean offset at DC. Taken at the circuit's own rail, the model is within 0.39%, which is the fit's own residual at the kept codes. The regulator's offset moves the comparison by 0.4 to 0.6%.

The fits left 0.25% (typical), 0.43% (slow_cold) and 0.19% (fast_hot) on their own runs. Each bench run took 14 to 18 s of CPU for the block runs and 7 to 12 s for the whole circuit. The model picks code 14 at fast_hot, where the code search on the transistors keeps code 13. The two codes lie 1.12% and 1.89% from 200 MHz on the transistors, so 0.5% of model error is enough to swap them.

## Trim table

`make taps` fits the law to 80 block runs of each process that the kit models (code 8 at every tap's rail, codes 0 and 15 at four rails, each at -40, -10, 27, 55 and 85 C). The rails come from the kit's process sections at nominal resistors and capacitors and a 1.8 V supply. The temperature-independent rail is where the model's code 8 frequencies at -40 and 85 C meet, and the tap is the nearest step to it. The crossing of the code 8 runs themselves is printed beside it as a check.

| Process | Largest residual (%) | Crossing of the runs (V) | Model (V) | Model tap | Table tap |
|---|---|---|---|---|---|
| tt | 0.306 | 1.1796 | 1.1794 | 4 | 4 |
| ss | 0.282 | 1.2700 | 1.2683 | 5 | 5 |
| ff | 0.402 | 1.1017 | 1.1015 | 2 | 2 |
| sf | 0.405 | 1.3511 | 1.3402 | 7 | 7 |
| fs | 0.304 | 1.0942 | 1.0951 | 2 | 2 |

The model keeps every tap of the table. At sf the runs' curves cross 1 mV above the top rail, 1.35 V, and the crossing is extrapolated from the last segment (make_taps accepts up to half a tap beyond the ends, where the end tap is still the nearest). The model's rail there is 11 mV low, and within 2 mV elsewhere. Note that the typical rail lies only 4.4 mV past the middle of taps 3 and 4, so a model error of that size would move it.

The temperature-independent rail depends on the code. In the 240 runs at typical it lies at 1.150 V for code 0, 1.177 V for code 8 and 1.188 V for code 15, so a die trimmed at code 0 sits 28 mV from its own point.

## Drift every 5 C

Each process is trimmed on the model at 27 C at its table tap, then run every 5 C from -40 to 85 C at that code. Drift is the largest |f(T)/f(27 C) - 1|.

| Process | Tap | Code | f at 27 C (MHz) | Trim error (%) | Drift (%) | Worst at (C) | 2% row | 1% stretch |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 8 | 198.30 | 0.85 | 0.484 | 85 | met | met |
| ss | 5 | 4 | 201.46 | 0.73 | 0.373 | -40 | met | met |
| ff | 2 | 9 | 200.23 | 0.12 | 0.332 | -40 | met | met |
| sf | 7 | 12 | 202.69 | 1.34 | 0.210 | 85 | met | met |
| fs | 2 | 3 | 202.80 | 1.40 | 0.611 | 85 | met | met |

The same sweep at the three sign-off corners, with each corner's own fit, is set against the drift bench below, in percent from 27 C. For the comparison the model runs at the code that the drift bench kept on the transistors (8, 1 and 13), at the drift bench's temperatures.

| Corner | Code | Source | -40 C | -15 C | 10 C | 35 C | 60 C | 85 C | Drift (%) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 8 | model | +0.488 | +0.318 | +0.134 | -0.065 | -0.277 | -0.502 | 0.502 |
| typical | 8 | drift bench | +0.468 | +0.280 | +0.113 | -0.056 | -0.242 | -0.462 | 0.468 |
| slow_cold | 1 | model | -0.296 | -0.120 | -0.025 | +0.002 | -0.028 | -0.107 | 0.296 |
| slow_cold | 1 | drift bench | -0.216 | -0.093 | -0.022 | -0.000 | -0.028 | -0.109 | 0.216 |
| fast_hot | 13 | model | -0.280 | -0.098 | -0.013 | -0.005 | -0.059 | -0.164 | 0.280 |
| fast_hot | 13 | drift bench | -0.255 | -0.133 | -0.037 | +0.008 | -0.015 | -0.114 | 0.255 |

The model follows the transistors within 0.09% at every point. Part of the difference is the rail, which the model holds at its design value while the regulator's rail moves by up to 0.26 mV over the range.

## Tuning range

The relative tuning range f(0)/f(15) at the table tap falls by about 2% from -40 to 85 C at every process and corner. 200 MHz lies inside the range at every 5 C step everywhere.

| Temperature (C) | tt | ss | ff | sf | fs | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|
| -40 | 1.732 | 1.738 | 1.731 | 1.726 | 1.732 | 1.732 | 1.781 | 1.681 |
| -15 | 1.724 | 1.731 | 1.724 | 1.719 | 1.725 | 1.725 | 1.774 | 1.674 |
| 10 | 1.717 | 1.724 | 1.717 | 1.712 | 1.718 | 1.718 | 1.767 | 1.668 |
| 35 | 1.711 | 1.718 | 1.710 | 1.706 | 1.711 | 1.711 | 1.760 | 1.661 |
| 60 | 1.704 | 1.711 | 1.703 | 1.699 | 1.705 | 1.705 | 1.753 | 1.655 |
| 85 | 1.697 | 1.705 | 1.696 | 1.693 | 1.698 | 1.698 | 1.747 | 1.648 |

The table shows every fifth step of the sweep. The least ratio over all steps is the 85 C value in each column.

## Monte Carlo and low-supply yield

The spread bench runs nap_core alone at its corner's table tap and temperature, codes 0 and 15, for 40 fixed-seed mismatch samples at slow_cold and at typical. Each sample's shift from the samples' mean is taken at both codes, and the model draws 200000 dies from a normal distribution with the samples' covariance. A die is in range when code 0 runs above and code 15 below 200 MHz. At slow_cold (ss, 1.62 V, -40 C) this is the specification's low-supply condition. The trim column draws 20000 dies at 27 C, takes each die's shift linear in the code and trims it as the code search would.

| Corner | Sigma at code 0 (%) | Sigma at code 15 (%) | Correlation | Code 0 (MHz) | Code 15 (MHz) | Code 0 margin (sigma) | Samples in range | Dies in range (%) | Trimmed within 2% (%) | Worst trim (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.704 | 0.733 | 1.00 | 213.12 | 119.69 | 9.3 | 40 of 40 | 100.000 | 77.81 | 2.36 |
| typical | 0.574 | 0.605 | 1.00 | 273.59 | 159.66 | 64.1 | 40 of 40 | 100.000 | 100.00 | 1.76 |

The predicted low-supply yield is 100% of the drawn dies, with code 0 9.3 sigma above 200 MHz and code 15 far below. Note that the block spread leaves out the regulator's mismatch. The whole circuit's 40 samples at slow_cold (the mismatch rows) have a code 0 sigma of 1.3%, almost twice the block's 0.70%, and put the nominal code 0 margin at about 4.4 sigma.

## Misses and open points

- At slow_cold, 22.2% of the drawn dies trim to more than 2% from 200 MHz, the worst to 2.36% (1.6% and 2.32% with the bank before one switch a bit). The trimmed code there is 1, where the steps are 4.9 and 5.3%, and the nominal die sits 1.6% above 200 MHz at code 1 at 27 C, so a die 0.4% faster misses the clock row. This is the trim-step case of the design review.
- The block-level spread underestimates the die spread (see above), so both yields are optimistic.
- The model's temperature-independent rail at sf is 11 mV below the runs' crossing, which lies just above 1.35 V. The tap does not change.
- The fits leave up to 0.41% on their own runs (sf), mostly the bow in the code.
- At fast_hot the model and the code search keep neighbouring codes (14 and 13).

## What was run

The model bench ran at the three sign-off corners at -40, 27 and 85 C in the clean-clone `.ci/run` of f8708b8, with the extracted core and the other blocks as schematics, and so did the drift bench for the comparison. The tables of the long sweeps come from the steps of `make sweeps` on the same commit, run by hand one after the other: trim/make_taps.py with three workers, the spread bench's nominal runs at typical, slow_cold and fast_hot beside its 40 samples at typical and slow_cold, and doc/sweeps.py. The 240 runs at typical that chose the law's form were a one-off sweep on an equivalent block deck, outside the make targets, on the bank before one switch a bit, and so are the figures taken from them (the choice of the law's form and the temperature-independent rail at codes 0, 8 and 15). No mismatch samples were run at fast_hot, and no sweep covers the supply, which the model does not carry because the ring runs from the regulated rail.

| Command | What it does |
|---|---|
| `signoff sim signoff/nap_ring.toml model --corner typical --at temp=27` | one run of the model bench |
| `make taps` | fits each process and rewrites the trim table |
| `make sweeps` | the trim table's fits, the spread bench and the tables above |
