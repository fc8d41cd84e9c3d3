# Corner crossings

The sign-off corners put the extremes together: slow transistors with cold, high passives and low supply, and fast transistors with hot, low passives and high supply. The crossings are the other cases that the specification's ranges allow. They pair a process corner with the opposite supply, the passives with the opposite transistors, and the two skewed processes (sf, fs) at nominal supply and temperature. We ran each block's shortest bench once at every crossing, outside CI. These runs were made before nap_ctrl was put between the pins and the blocks, with en driving the regulator directly and a NAND gating clk, and were not repeated since.

| Case | Corner | Process | Passives (res, cap) | vdd (V) | temp (C) |
|---|---|---|---|---|---|
| slow and cold at high supply | slow_cold_high_supply | ss | high | 1.98 | -40 |
| fast and hot at low supply | fast_hot_low_supply | ff | low | 1.62 | 85 |
| passives against slow transistors | slow_low_passives | ss | low | 1.62 | -40 |
| passives against fast transistors | fast_high_passives | ff | high | 1.98 | 85 |
| skewed, slow n fast p | slow_n_fast_p | sf | typical | 1.8 | 27 |
| skewed, fast n slow p | fast_n_slow_p | fs | typical | 1.8 | 27 |

benches/crossings/crossings.toml includes the sign-off configuration and adds these corners, so CI never runs them.

## Benches

- trim covers nap_core, tapdec and clkbuf. It runs the whole circuit at the table tap of the corner's process, searches the code and gives error_pct and duty_pct at clk.
- loop covers the regulator, with pm_deg at taps 0 and 7.
- startup runs the whole circuit from en rising, with settle_us at taps 0 and 7.
- drift runs at the skewed corners as well, because there a die sits at its own table tap (tap 7 for sf, tap 2 for fs), away from the typical rail.

## Netlist simulated

nap_core is its capacitance-only Magic extraction, built from the layout script by `make layout`. The regulator, tapdec and clkbuf are schematics with their wire estimates. The nap_core schematic was not used, because it carries no wire load now that the layout gives it. The runs used the trim table as it was then made from the nap_core schematic of the same ring and bank. The table now comes from the extraction, which keeps every tap that these crossings use (ss 5, ff 2, sf 7, fs 2) and moves only tt, which no crossing uses.

## Results

| Case | Bench | Figure | Limit | Result | Status |
|---|---|---|---|---|---|
| slow_cold_high_supply | trim | error_pct | at most 2 % | 0.05 (code 1, 200.09 MHz) | met |
| slow_cold_high_supply | trim | duty_pct | 45 to 55 % | 49.40 | met |
| slow_cold_high_supply | loop | pm_deg, tap 0 and 7 | at least 50 deg | 64.09, 79.08 | met |
| slow_cold_high_supply | startup | settle_us, tap 0 and 7 | at most 2 us | 0.645, 0.774 | met |
| fast_hot_low_supply | trim | error_pct | at most 2 % | 0.78 (code 13, 201.56 MHz) | met |
| fast_hot_low_supply | trim | duty_pct | 45 to 55 % | 47.51 | met |
| fast_hot_low_supply | loop | pm_deg, tap 0 and 7 | at least 50 deg | 64.51, 72.15 | met |
| fast_hot_low_supply | startup | settle_us, tap 0 and 7 | at most 2 us | 0.493, 0.609 | met |
| slow_low_passives | trim | error_pct | at most 2 % | 1.02 (code 7, 202.04 MHz) | met |
| slow_low_passives | trim | duty_pct | 45 to 55 % | 47.73 | met |
| slow_low_passives | loop | pm_deg, tap 0 and 7 | at least 50 deg | 58.65, 73.39 | met |
| slow_low_passives | startup | settle_us, tap 0 and 7 | at most 2 us | 0.621, 0.652 | met |
| fast_high_passives | trim | error_pct | at most 2 % | 0.23 (code 5, 200.47 MHz) | met |
| fast_high_passives | trim | duty_pct | 45 to 55 % | 47.84 | met |
| fast_high_passives | loop | pm_deg, tap 0 and 7 | at least 50 deg | 69.48, 76.99 | met |
| fast_high_passives | startup | settle_us, tap 0 and 7 | at most 2 us | 0.571, 0.695 | met |
| slow_n_fast_p | trim | error_pct | at most 2 % | 0.45 (code 12, 200.90 MHz) | met |
| slow_n_fast_p | trim | duty_pct | 45 to 55 % | 48.25 | met |
| slow_n_fast_p | loop | pm_deg, tap 0 and 7 | at least 50 deg | 64.16, 75.90 | met |
| slow_n_fast_p | startup | settle_us, tap 0 and 7 | at most 2 us | 0.589, 0.711 | met |
| slow_n_fast_p | drift | drift_pct | at most 2 % | 0.42 (code 12) | met |
| fast_n_slow_p | trim | error_pct | at most 2 % | 0.21 (code 3, 200.41 MHz) | met |
| fast_n_slow_p | trim | duty_pct | 45 to 55 % | 48.99 | met |
| fast_n_slow_p | loop | pm_deg, tap 0 and 7 | at least 50 deg | 63.85, 73.49 | met |
| fast_n_slow_p | startup | settle_us, tap 0 and 7 | at most 2 us | 0.559, 0.680 | met |
| fast_n_slow_p | drift | drift_pct | at most 2 % | 0.72 (code 3) | met |

Every block kept working and every row was met at every crossing, so no case was added as a row. The smallest margins are at slow_low_passives, with a trim error of 1.02% and a phase margin of 58.7 degrees at tap 0. Both skewed corners also meet the 1% drift stretch goal.

## Commands

The layout and the table come from `make layout` and `make taps`. The benches were run one command at a time, each with two ngspice processes:

```
signoff validate benches/crossings/crossings.toml
signoff sim benches/crossings/crossings.toml trim --corner slow_cold_high_supply,fast_hot_low_supply,slow_low_passives,fast_high_passives,slow_n_fast_p,fast_n_slow_p -j 2 --out build/crossings/trim
signoff sim benches/crossings/crossings.toml loop --corner slow_cold_high_supply,fast_hot_low_supply,slow_low_passives,fast_high_passives,slow_n_fast_p,fast_n_slow_p -j 2 --out build/crossings/loop
signoff sim benches/crossings/crossings.toml startup --corner slow_cold_high_supply,fast_hot_low_supply,slow_low_passives,fast_high_passives,slow_n_fast_p,fast_n_slow_p -j 2 --out build/crossings/startup
signoff sim benches/crossings/crossings.toml drift --corner slow_n_fast_p,fast_n_slow_p -j 2 --out build/crossings/drift
```

The wall times were 311 s (trim), 398 s (loop), 1395 s (startup) and 274 s (drift). Note that `--corner` also holds the typical-only row clock_typical to these corners, so its printed verdict there is not a result.
