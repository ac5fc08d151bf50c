# vcp re-split

vcp is taken from a low-Vt replica of the unit cascode, pfet_01v8_lvt 12/1.5, which carries 2 Iu and so runs at the cascode's current density. Its source hangs from vdd through five res_high_po segments of the bank's width, 4 % longer than the bank's, and its drain is sunk by an NMOS mirror (nfet_01v8 2/8) fed by two copies of the unit source on vbp_array. The segments drop 10.4 Iu R, 0.42 V at g = 15 and 0.43 V at g = 0. Because the replica's Vsg equals the cascode's, this drop is the unit source's Vsd at every corner, and as a ratio of like resistors it follows vref and no process corner. The branch draws about 1.5 uA more than the old one at tt.

## Symptom

At the top code with trim 31 and g = 0 (0.967 V at out_dac) the cascode of an array unit had 19 mV of margin (Vsd less the BSIM4 vdsat) at ff, 85 C and 1.71 V, and 198 mV at tt (design review, finding 33).

## Cause

The old branch was a standard-Vt pfet_01v8 5/1 diode on half the nbias current, which held vcp 1.05 V to 1.18 V below vdd. The unit source's Vsd was the diode's Vsg less the low-Vt cascode's, 0.47 V at tt and 0.53 V at ff, 85 C, because from tt to ff, 85 C the cascode's Vsg falls by 0.15 V and the diode's by only 0.09 V. The cascode kept what the supply left above its drain near 1.0 V, so at 1.71 V it sat at the edge of saturation. Resizing the diode cannot cure this, because the split follows the difference of two thresholds.

## Result

`signoff sim signoff/loud.toml cell --corner tt,ss_cold,ff_hot --out build/signoff/hv_cell_corners2` (2026-12-25) prints the margins and the output resistance of a unit on vtoi's vbp_array and vcp, with vtoi at gain trim 0 and out at 0.9669 V. The crossing was run once outside CI at 02:52 UTC, as that run's ff_hot deck with vdd at 1.71 V (build/hv_crossing2/run.sp), and once more with res and cap high. The old branch ran in like copies with its devices restored (build/hv_crossing/rt_run_old_*.sp).

| Corner | Source, old (mV) | Cascode, old (mV) | Rout, old (Gohm) | Source (mV) | Cascode (mV) | Rout (Gohm) |
|---|---|---|---|---|---|---|
| tt | 209 | 198 | 2.36 | 164 | 242 | 1.74 |
| ss_cold | 159 | 189 | 1.55 | 182 | 166 | 1.78 |
| ff_hot | 247 | 182 | 2.59 | 130 | 299 | 1.16 |
| ff, 85 C, 1.71 V | 225 | 19 | 0.35 | 126 | 121 | 0.42 |
| same, res and cap high | | | | 165 | 145 | 1.15 |

The row unit_cascode_margin holds the cascode at 100 mV at every corner. In eight mismatch samples of the crossing deck (seeds 1 to 8) the cascode kept 112 to 129 mV and the source 118 to 134 mV. A drop of 10 Iu R left 137 mV on the cascode at the crossing but only 110 mV on the source there and 0.95 Gohm at ff_hot, so the segments were made 4 % longer to balance the two at the crossing. The output resistance at the top code falls at tt and ff_hot with the source's smaller Vsd but stays above the 1 Gohm of the INL budget at the three corners. At the crossing it is 0.42 Gohm against 0.35 Gohm with the old branch, and what limits it there was not traced.

## Other benches

Each was run once at tt (vtoi also at ss_cold) on the commit "vtoi: cascode drop segments 4 % longer" and, as the baseline, on the same tree with the gain trim's commit afbf22b (of an earlier cut, not in this history) of cells/vtoi.spice and benches/parts/array_bias.spice (`signoff sim signoff/loud.toml BENCH --corner CORNER`, and signoff/unit_array.toml for the array bench, in build/signoff/hv_final_* and hv_base_*, 2026-12-25). The static bench ran with --samples 0, its baseline in a worktree of commit cee0eb8 (of the same earlier cut).

| Figure | Baseline | Re-split |
|---|---|---|
| vtoi.tail_margin_mv, tt and ss_cold | 439.8, 266.2 | 439.8, 266.2 |
| stab_vtoi.phase_margin_deg, tt | 80.79 | 80.78 |
| startup.loop_error_pct, tt | 0.0458 | 0.0458 |
| array.inl_lsb, tt | 0.0120 | 0.0176 |
| array.gmin_points, tt | 4 | 0 |
| static.inl_lsb, tt, no mismatch | 0.0075 | 0.0131 |

The INL rises by about 0.006 LSB in both benches, in step with the unit's lower output resistance at tt. The static sweep kept its 2 points in gmin stepping, and why the array's sweep no longer needs any was not traced.
