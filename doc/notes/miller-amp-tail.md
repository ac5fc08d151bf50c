# miller_amp's tail at ss_cold

## Symptom

With the standard-Vt 24/3 input pair of the note "Span under mismatch", the tail of miller_amp left saturation at ss, 0 C and 1.71 V. The pair needs about 1.08 V of source-gate voltage there, so with both inputs at 0.6 V the tail node sat 29 mV below the supply against 0.20 V of saturation voltage (design review, finding 26). The vtoi bench now prints the tail's source-drain voltage less its saturation voltage (tail_margin_mv), and on the old pair it read -162.8 mV at ss_cold.

## Cause

The pair was chosen for its matching per area, which kept the gate load on rbias small, and its threshold was not checked against the tail's headroom at the low supply.

## Fix

A low-Vt pfet_01v8_lvt 40/4 pair with its wells on the tail. With the kit's 10.9 mV um against 5.9 mV um for the standard device, its pair offset is about 1.2 mV (0.2 % of vref) against 1.0 mV for the 24/3 pair, which leaves the span's spread well inside its row. The larger gate area lowers the pole at rbias, so the compensation was moved to keep the crossover and the gain margin. Above the nulling zero the loop gain is set by the pair's gm times the nulling resistance, so the crossover follows that resistance steeply. Cc went from 5 pF to 9.8 pF and the resistor from about 33 kohm to about 31 kohm (res_high_po 1 by 94).

The row vtoi_tail_margin (at least 100 mV at every corner) holds the headroom.

## Attempts

stab_vtoi at tt, Cc 9.8 pF, on work-tree copies of 2026-12-24 (`signoff sim signoff/loud.toml stab_vtoi --corner tt`):

| Pair | Nulling resistor | Crossover (MHz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|
| standard 24/3, Cc 5 pF (before) | 1 by 100 | 3.89 | 66.4 | 8.93 |
| low-Vt 80/4 | 1 by 82 | 2.86 | 74.5 | 9.18 |
| low-Vt 40/4 | 1 by 82 | 2.37 | 86.9 | 11.42 |
| low-Vt 40/4 | 1 by 92 | 3.41 | 79.3 | 9.27 |
| low-Vt 40/4 (kept) | 1 by 94 | 3.63 | 76.8 | 8.89 |
| low-Vt 40/4 | 1 by 96 | 3.86 | 74.1 | 8.52 |
| low-Vt 40/4 | 1 by 100 | 4.31 | 68.6 | 7.82 |
| low-Vt 40/4 | 1 by 120 | 6.29 | 43.3 | 4.89 |

The 80/4 pair cuts the offset by a further factor of 1.4 but puts twice the gate on rbias, and its crossover fell to 2.86 MHz at the same gain margin.

## Result

`signoff sim signoff/loud.toml BENCH --corner CORNER` on the work tree of 2026-12-24, the kept sizes, the spans from `signoff sim signoff/loud.toml static --corner tt --samples 8`:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| stab_vtoi phase margin (deg) | 76.8 | 72.2 | 87.7 |
| stab_vtoi gain margin (dB) | 8.89 | 8.79 | 10.71 |
| stab_vtoi crossover (MHz) | 3.63 | 3.90 | 2.34 |
| tail_margin_mv | 439.8 | 266.2 | 645.8 |
| startup loop error (%) | 0.046 | | |
| span (mV), static .dc | 599.67 | | |
| span over 8 mismatch samples (mV) | 597.15 to 601.66 | | |

The two planted faults on miller_amp are still caught, on copies with the patches applied: miller_cap_wrong_node gives -132.9 deg on vtoi_stability at tt, and miller_input_well_on_vdd a loop error of 20.3 % on startup at tt.
