# Model and long sweeps

The ring model gives the frequency of nap_core from its rail, temperature, code and fine setting. It is fitted at each process or corner to runs of the extracted core alone, and it carries the sweeps that are too long for the transistor benches: every 5 C from -40 to 85 C at every process, and Monte Carlo on a block-level mismatch spread.

## The model

The ring runs at f = 1/(2 N tp) with N = 5. The stage delay is written as an alpha-power law:

tp = tp0 (C/C0) (V/1.2 V) (T/T0)^m ((1.2 V - Vt0) / (V - Vt(T)))^alpha

- C/C0 = 1 + aV (V - 1.2 V) + aT (T - 27 C) + s code + sf fine is the node capacitance. The fixed part (device and off-pair capacitance) grows with rail and temperature, every code step adds the same share s and every fine step the share sf.
- Vt(T) = Vt0 - k T0 ((T/T0)^q - 1)/q is a threshold that falls as a power of the absolute temperature, with slope k at T0 = 300.15 K.
- (T/T0)^m carries the mobility.

These are ten parameters: tp0, s, sf, aV, aT, Vt0, k, q, alpha and m. They are fitted by least squares on log(tp). The runs put nap_core on an ideal rail, with reg_en, the code pins and the fine pins driven through 1 kOhm from their levels and 27.6 fF on clk_ls.

The fine bank has one share per LSB and no weight per bit. Each fine bit sits on one ring node, but the period is the sum of the five stage delays, so a unit counts the same on any node. A sweep of all 16 fine settings at codes 0, 8 and 15 (typical, 1.2 V, 27 C) put the bits within 3% of binary, and a single step per LSB left at most 0.05% there, against the law's 0.35%. One fine LSB is 0.37% of C0 at every process, so it moves the frequency by 0.37% at code 0 and 0.22% at code 15, and 15 steps (5.5% of C0) cover the code step of 4.4 to 4.5%. Each run starts from the ring's .ic, drops two periods and measures four at n0, in 20 ps steps as in the whole-circuit benches.

The form was chosen on 240 block runs at typical (eight rails, five temperatures, six codes), on which it leaves 0.35%. A single alpha-power law with a linear threshold and a fixed step per code left 1.8%. With the law above, a linear threshold (q = 1) leaves 1.0%, and dropping aV or aT leaves 1.0% or 0.8%. The capacitance terms are needed because the ring's temperature coefficient moves with the code: at 1.2 V and typical, code 0 loses 2.4% from -40 to 85 C and code 15 loses 0.6%. The law's largest residuals sit at codes 7 and 8 (model 0.25% fast) and at codes 0 and 15 (0.2% slow), a bow in the code that no bit weighting removes.

The model's rail is the divider's design ratio times vref, 1.00 V + 50 mV x tap at 0.9 V. The regulator is not modelled, so any error of the regulated rail shows up as disagreement with the transistors.

| Process | tp0 (ps) | s | sf | aV (1/V) | aT (1/K) | Vt0 (V) | k (mV/K) | q | alpha | m |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 369.8 | 0.0445 | 0.00372 | 0.192 | 3.95e-4 | 0.530 | 0.830 | 0.43 | 1.90 | 0.64 |
| ss | 464.5 | 0.0453 | 0.00376 | 0.187 | 3.79e-4 | 0.585 | 0.891 | 0.42 | 1.88 | 0.66 |
| ff | 297.1 | 0.0436 | 0.00368 | 0.190 | 3.90e-4 | 0.474 | 0.797 | 0.35 | 1.90 | 0.64 |
| sf | 410.7 | 0.0454 | 0.00380 | 0.187 | 4.06e-4 | 0.572 | 1.078 | 0.40 | 1.86 | 0.70 |
| fs | 356.9 | 0.0437 | 0.00366 | 0.187 | 3.86e-4 | 0.563 | 0.703 | 0.40 | 1.80 | 0.63 |

## Agreement with the transistors

The model bench fits the law at its corner to 72 block runs: 48 at fine 0 (rails 1.00, 1.15, 1.25 and 1.35 V, temperatures -40, -10, 27 and 85 C, codes 0, 7 and 15) and 24 for the fine share (fine 8 and 15 at codes 0 and 7, rails 1.15 and 1.25 V, -40, 27 and 85 C). It then trims code and fine on the model at 27 C, as the benches' search would, and runs the whole circuit at that setting, at the trim table's tap and the row's temperature. The error is 100 |f_model / f_circuit - 1|, with the model at the design rail. The specification's limit is 1%.

The table below is from the model bench of the clean-clone `.ci/run` of e0258ca, with the fine term. Each run keeps the code and fine that the model trims to at 27 C.

| Corner | Temperature (C) | Code | Fine | Model (MHz) | Circuit (MHz) | Error (%) | Rail offset (mV) | Error at the circuit's rail (%) |
|---|---|---|---|---|---|---|---|---|
| typical | -40 | 7 | 11 | 200.863 | 199.960 | 0.452 | -2.32 | -0.042 |
| typical | 27 | 7 | 11 | 199.791 | 198.894 | 0.451 | -2.43 | -0.001 |
| typical | 85 | 7 | 11 | 198.726 | 197.861 | 0.437 | -2.53 | +0.012 |
| slow_cold | -40 | 1 | 2 | 199.137 | 198.572 | 0.284 | -2.64 | -0.288 |
| slow_cold | 27 | 1 | 2 | 199.645 | 199.038 | 0.305 | -2.81 | -0.222 |
| slow_cold | 85 | 1 | 2 | 199.431 | 198.881 | 0.277 | -2.95 | -0.219 |
| fast_hot | -40 | 14 | 0 | 199.486 | 198.581 | 0.456 | -1.81 | +0.040 |
| fast_hot | 27 | 14 | 0 | 200.079 | 199.118 | 0.483 | -1.89 | +0.105 |
| fast_hot | 85 | 14 | 0 | 199.757 | 198.909 | 0.426 | -1.96 | +0.074 |

The rail offset is the whole circuit's rail, averaged over the last 100 ns, less the design rail. It lies between -3.0 and -1.8 mV and falls by 0.15 to 0.31 mV from -40 to 85 C at every corner, in line with the rails deck's -2.5 to -2.8 mV mean offset at DC. Taken at the circuit's own rail, the model is within 0.29%, which is the fit's own residual at the kept settings. The regulator's offset moves the comparison by 0.4 to 0.6%.

The fits left 0.19% (typical), 0.36% (slow_cold) and 0.21% (fast_hot) on their own 72 runs. Each bench run took 18 to 27 s of CPU for the block runs and 7 to 13 s for the whole circuit. The model's kept settings differ from the trim bench's (code 7 and fine 9 at typical, code 1 and fine 0 at slow_cold, code 13 and fine 11 at fast_hot) because the trim bench searches at each corner's own temperature and the model at 27 C, and because a 0.45% model error is more than a fine step.

## Trim table

`make taps` fits the law to 104 block runs of each process that the kit models (code 8 at every tap's rail, codes 0 and 15 at four rails, each at -40, -10, 27, 55 and 85 C, and fine 8 and 15 at codes 0 and 8 at 1.15 and 1.25 V and -40, 27 and 85 C). The rails come from the kit's process sections at nominal resistors and capacitors and a 1.8 V supply. The temperature-independent rail is where the model's code 8 frequencies at -40 and 85 C meet, and the tap is the nearest step to it. The crossing of the code 8 runs themselves is printed beside it as a check.

| Process | Largest residual (%) | Crossing of the runs (V) | Model (V) | Model tap | Table tap |
|---|---|---|---|---|---|
| tt | 0.354 | 1.1785 | 1.1779 | 4 | 4 |
| ss | 0.319 | 1.2687 | 1.2665 | 5 | 5 |
| ff | 0.431 | 1.1006 | 1.1002 | 2 | 2 |
| sf | 0.457 | 1.3496 | 1.3376 | 7 | 7 |
| fs | 0.334 | 1.0934 | 1.0939 | 2 | 2 |

The model keeps every tap of the table. At sf the runs' curves cross just below the top rail, 1.35 V, and the model's rail there is 12 mV low, and within 2.2 mV elsewhere. The fine points fit within 0.22% at every process, and adding them raised the largest residual of the other runs by 0.01 to 0.04 points. Note that the typical rail lies only 2.9 mV past the middle of taps 3 and 4, so a model error of that size would move it.

The temperature-independent rail depends on the code. In the 240 runs at typical it lies at 1.150 V for code 0, 1.177 V for code 8 and 1.188 V for code 15, so a die trimmed at code 0 sits 28 mV from its own point.

## Drift every 5 C

Each process is trimmed on code and fine on the model at 27 C at its table tap, then run every 5 C from -40 to 85 C at that setting. Drift is the largest |f(T)/f(27 C) - 1|.

| Process | Tap | Rail (V) | Code | Fine | f at 27 C (MHz) | Trim error (%) | Drift (%) | Worst at (C) | 2% row | 1% stretch |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 1.20 | 7 | 11 | 200.01 | 0.00 | 0.524 | -40 | met | met |
| ss | 5 | 1.25 | 4 | 2 | 199.86 | 0.07 | 0.331 | -40 | met | met |
| ff | 2 | 1.10 | 9 | 3 | 200.19 | 0.09 | 0.313 | -40 | met | met |
| sf | 7 | 1.35 | 12 | 10 | 200.19 | 0.09 | 0.207 | 85 | met | met |
| fs | 2 | 1.10 | 3 | 3 | 200.09 | 0.04 | 0.612 | 85 | met | met |

The same sweep at the three sign-off corners, with each corner's own fit, is set against the drift bench below, in percent from 27 C. For the comparison the model runs at the setting that the drift bench kept on the transistors in the clean-clone `.ci/run` of e0258ca (code 7 and fine 9, code 1 and fine 1, code 13 and fine 12), at the drift bench's temperatures.

| Corner | Code | Fine | Source | -40 C | -15 C | 10 C | 35 C | 60 C | 85 C | Drift (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 7 | 9 | model | +0.548 | +0.353 | +0.147 | -0.071 | -0.301 | -0.542 | 0.548 |
| typical | 7 | 9 | drift bench | +0.546 | +0.330 | +0.140 | -0.053 | -0.265 | -0.513 | 0.546 |
| slow_cold | 1 | 1 | model | -0.246 | -0.095 | -0.017 | -0.001 | -0.036 | -0.115 | 0.246 |
| slow_cold | 1 | 1 | drift bench | -0.235 | -0.110 | -0.031 | -0.002 | -0.026 | -0.091 | 0.235 |
| fast_hot | 13 | 12 | model | -0.296 | -0.106 | -0.015 | -0.004 | -0.057 | -0.161 | 0.296 |
| fast_hot | 13 | 12 | drift bench | -0.257 | -0.132 | -0.035 | +0.008 | -0.013 | -0.116 | 0.257 |

The model follows the transistors within 0.05% at every point. Part of the difference is the rail, which the model holds at its design value while the regulator's rail moves by up to 0.31 mV over the range.

## Tuning range

The relative tuning range f(0)/f(15) at fine 0 and the table tap falls by about 2% from -40 to 85 C at every process and corner. 200 MHz lies inside the range at every 5 C step everywhere.

| Temperature (C) | tt | ss | ff | sf | fs | fast_hot | slow_cold | typical |
|---|---|---|---|---|---|---|---|---|
| -40 | 1.685 | 1.691 | 1.684 | 1.681 | 1.686 | 1.638 | 1.732 | 1.687 |
| -15 | 1.678 | 1.685 | 1.678 | 1.674 | 1.679 | 1.632 | 1.726 | 1.680 |
| 10 | 1.671 | 1.678 | 1.671 | 1.667 | 1.672 | 1.625 | 1.719 | 1.673 |
| 35 | 1.665 | 1.672 | 1.664 | 1.661 | 1.666 | 1.619 | 1.712 | 1.667 |
| 60 | 1.658 | 1.665 | 1.658 | 1.654 | 1.659 | 1.613 | 1.706 | 1.660 |
| 85 | 1.652 | 1.659 | 1.651 | 1.648 | 1.653 | 1.607 | 1.699 | 1.654 |

The table shows every fifth step of the sweep. The least ratio over all steps is the 85 C value in each column.

## Monte Carlo and low-supply yield

The spread bench runs nap_core alone at its corner's table tap and temperature, codes 0 and 15, for 40 fixed-seed mismatch samples at slow_cold and at typical. Each sample's shift from the samples' mean is taken at both codes, and the model draws 200000 dies from a normal distribution with the samples' covariance. A die is in range when code 0 runs above and code 15 below 200 MHz. At slow_cold (ss, 1.62 V, -40 C) this is the specification's low-supply condition. The code-alone columns draw 20000 dies at 27 C, take each die's shift linear in the code and trim the code alone at fine 0, which shows what the fine bank has to mend.

| Corner | Sigma at code 0 (%) | Sigma at code 15 (%) | Correlation | Code 0 (MHz) | Code 15 (MHz) | Code 0 margin (sigma) | Samples in range | Dies in range (%) | Code alone within 2% (%) | Worst code alone (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.670 | 0.695 | 1.00 | 210.49 | 121.50 | 7.8 | 40 of 40 | 100.000 | 98.46 | 2.22 |
| typical | 0.513 | 0.538 | 1.00 | 270.27 | 161.96 | 68.5 | 40 of 40 | 100.000 | 100.00 | 1.67 |

The predicted low-supply yield is 100% of the drawn dies, with code 0 7.8 sigma above 200 MHz and code 15 far below. Note that the block spread leaves out the regulator's mismatch. The whole circuit's 40 samples at slow_cold (the mismatch rows) have a code 0 sigma of 1.3%, almost twice the block's 0.67%, and put the nominal code 0 margin at about 4.4 sigma.

## Trim of the mismatch samples

`make sample-trims` runs the trim bench at slow_cold for each of the 40 fixed-seed mismatch samples of the whole circuit, code and then fine at -40 C, from the settled table (on commit 45692e7, 1640 s of CPU on 8 cores). Every sample trims within 0.20% of 200 MHz, at code 0 or 1 and fine 0 to 11.

| Figure | Least | Greatest |
|---|---|---|
| trim error (%) | 0.0004 | 0.200 (sample 36, code 0, fine 6) |
| step to a neighbouring setting (%) | 0.375 | 0.442 |
| duty at the kept setting (%) | 45.4 | 51.2 |
| runs of the search | 4 | 7 |

The duty row is judged on the nominal sample only, and two samples come within 0.8 points of its 45% limit.

## Population across the process range

A fixed-seed population of 50000 dies on the model checks the production trim between the kit's corners as well as at them. Each die is built as follows:

- Process. A die is a point in the plane of nfet and pfet skew, with the kit's corners at (-1, -1) for ss, (+1, +1) for ff, (-1, +1) for sf, (+1, -1) for fs and tt at the centre. The first five dies sit at the corners and the rest are uniform over the square (seed 7), which weights the edges far more than a real process would. The law at a point is interpolated from the five process fits of `make taps`. The square is cut into four triangles, tt with each pair of neighbouring corners, and every parameter is linear on its triangle, the delay in its logarithm. On a grid of 25 points the interpolated law's temperature-independent rail lies within 9 mV of a log-frequency interpolation of the same fits.
- Mismatch. Each die takes a normal draw of its shifts at codes 0 and 15, with the covariance of the spread bench's 40 block samples at slow_cold scaled by 1.96, so that the code 0 sigma is the whole circuit's 1.31% (2.78 MHz at 211.81 MHz in the mismatch rows). The block samples leave out the regulator, and the scaling keeps their shape. A die's shift is linear in its added capacitance between code 0 and code 15 and the same at every temperature, so it moves the setting a die trims to but not its drift. A rail offset would also move the drift, which this leaves out.
- Tap. The trim table's production rule: the die is classed to the nearest of the five corners and takes that row's tap.
- Trim. Code and fine at 27 C by the benches' search (search_setting) on the die's own frequencies at the tap's design rail.
- Error. The largest |f(T)/200 MHz - 1| at 27 C and every 5 C from -40 to 85 C, plus the supply bench's worst shift of 0.293% (the supply_shift row).

| Dies | Seed | Block sigma code 0 (%) | Scale | Sigma code 0 (%) | Sigma code 15 (%) | Correlation | Supply shift added (%) |
|---|---|---|---|---|---|---|---|
| 50000 | 7 | 0.670 | 1.96 | 1.310 | 1.359 | 1.000 | 0.293 |

| Nearest corner | Tap | Dies | Within 2% (%) | Within 1% (%) | Over 2% | Over 1% | Worst (%) |
|---|---|---|---|---|---|---|---|
| tt | 4 | 25109 | 83.926 | 34.410 | 4036 | 16469 | 3.516 |
| ss | 5 | 6288 | 99.523 | 56.489 | 30 | 2736 | 2.145 |
| ff | 2 | 6146 | 75.366 | 41.686 | 1514 | 3584 | 4.431 |
| sf | 7 | 6250 | 83.696 | 22.016 | 1019 | 4874 | 10.846 |
| fs | 2 | 6207 | 95.425 | 66.183 | 284 | 2099 | 4.472 |
| all |  | 50000 | 86.234 | 40.476 | 6883 | 29762 | 10.846 |

86.2% of the dies are within 2% over temperature and supply, and 40.5% within 1%. The worst die is 10.8% off:

| nfet skew | pfet skew | Corner | Tap | Shift at code 0 (%) | Code | Fine | Trim error (%) | Drift (%) | Worst at (C) | Total (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| -0.126 | +0.891 | sf | 7 | +4.53 | 15 | 15 | 8.148 | 2.224 | -40 | 10.846 |

Every miss comes from the tap. The same dies, each at the tap nearest its own law's temperature-independent rail, are all within 2%:

| Tap from | Within 2% (%) | Within 1% (%) | Over 2% | Worst (%) |
|---|---|---|---|---|
| nearest corner's row of the table | 86.234 | 40.476 | 6883 | 10.846 |
| the die's own temperature-independent rail | 100.000 | 89.036 | 0 | 1.489 |

The temperature-independent rail follows the nfet more than the pfet. It lies at 1.30 V at (-1, 0), 1.18 V at the centre and 1.10 V at (+1, 0), and 1.22 V halfway between sf and ff, whose rows are five taps apart. The misses therefore sit where the nearest corner changes: on the edges between ss and sf and between fs and ff, and in the tt class toward ff and sf. Nine in ten of the missed dies trim to within 0.25% at 27 C and then drift by 1.5 to 4.1% (median 2.0%). The rest run out of the code range. Near the middle of the top edge (nfet -0.45 to 0, pfet above +0.67), where sf's tap 7 meets a die that is almost as fast as ff, even code 15 at fine 15 runs up to 8% fast, and the worst five all sit there:

| nfet skew | pfet skew | Corner | Tap | Shift at code 0 (%) | Code | Fine | Trim error (%) | Drift (%) | Worst at (C) | Total (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| -0.126 | +0.891 | sf | 7 | +4.53 | 15 | 15 | 8.148 | 2.224 | -40 | 10.846 |
| -0.081 | +0.923 | sf | 7 | +2.73 | 15 | 15 | 7.145 | 2.308 | -40 | 9.911 |
| -0.032 | +0.974 | sf | 7 | +1.57 | 15 | 15 | 6.971 | 2.383 | -40 | 9.814 |
| -0.092 | +0.919 | sf | 7 | +2.80 | 15 | 15 | 7.025 | 2.284 | -40 | 9.763 |
| -0.094 | +0.937 | sf | 7 | +2.68 | 15 | 15 | 6.960 | 2.260 | -40 | 9.671 |

The model bench's total_worst_pct runs the same error on 2000 dies (seed 1) around its corner's own fit, at the table tap, with the whole circuit's mismatch (sigma 1.31% and 1.36% at codes 0 and 15). At typical the worst die is 1.042% (code 6 fine 9, drift 0.616%, shift -3.56% at code 0), 98.75% of the dies are within 1%, and the row model_total_worst limits it to 2% at every corner.

## Misses and open points

- The nearest-corner tap rule leaves 13.8% of a population uniform over the skew square more than 2% off over temperature, the worst at 10.8%, and a tap from the die's own temperature-independent rail leaves none. The monitors would have to give the rail, not only the corner.
- At slow_cold, 1.5% of the drawn dies trim the code alone (fine 0) to more than 2% from 200 MHz, the worst to 2.22%. The trimmed code there is 1, where the steps are about 5%. The fine bank takes every such die to within a fine step.
- The block-level spread underestimates the die spread (see above), so both yields are optimistic.
- The model's temperature-independent rail at sf is 12 mV below the runs' crossing, which lies just below 1.35 V. The tap does not change.
- The fits leave up to 0.46% on their own runs (sf), mostly the bow in the code.
- The population's mismatch is a frequency factor that trimming takes out. A regulator offset would also move a die's drift, so the population's drift is optimistic by that part.
- The model bench and the trim bench keep different settings at every corner (see Agreement with the transistors).

## What was run

The tables of the trim table's fits, the drift every 5 C, the tuning range, the Monte Carlo and the population come from the steps of `make sweeps` on the extracted core of the circuit of commit 45692e7, run by hand in a copy before that commit one after the other: trim/make_taps.py with three workers (writing build/taps, the table itself unchanged), the spread bench's nominal runs at typical, slow_cold and fast_hot (two at a time), its 40 samples at typical and slow_cold (three at a time), and doc/sweeps.py, whose population takes 70 s of CPU. The agreement table at the three corners and the drift bench's side of the comparison are from the clean-clone `.ci/run` of e0258ca, and the model's side uses the corner fits of the spread bench's nominal runs above. The sweep of all 16 fine settings at typical was a one-off run of the block deck outside the make targets, and so were the 240 runs at typical that chose the law's form, on the bank before one switch a bit. No mismatch samples were run at fast_hot, and no sweep covers the supply, which the model does not carry because the ring runs from the regulated rail.

| Command | What it does |
|---|---|
| `signoff sim signoff/nap_ring.toml model --corner typical --at temp=27` | one run of the model bench |
| `make taps` | fits each process and rewrites the trim table |
| `make sweeps` | the trim table's fits, the spread bench and the tables above |
