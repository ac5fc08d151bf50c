# Unit array, first transistor cut

## Unit cell

The unit cell is a cascoded PMOS current source whose current is steered to out or dump by a pair of low-threshold PMOS switches. A local driver of two inverters on vdd turns the input into the two switch gates.

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| xsource | pfet_01v8 | 4.1 / 8.2 | matching; 3.4 / 6.8 measured 0.85 % |
| xcascode | pfet_01v8_lvt | 6 / 1.5 | output resistance above 1 Gohm at ss_cold; 2.4 / 0.5 gave 0.46 Gohm |
| xout, xdump | pfet_01v8_lvt | 0.5 / 0.35 | small charge on the cascode drain, 56 mV of drop at the top code at ss_cold |
| xn1, xp1 | nfet_01v8, pfet_01v8_hvt | 0.42 / 0.15, 0.42 / 2 | on = !in, slow rise |
| xn2, xp2 | nfet_01v8_lvt, pfet_01v8_hvt | 1 / 0.15, 0.42 / 4 | off = in, low threshold and slow rise |

The pull-ups are pfet_01v8_hvt because a single cell with pfet_01v8 pull-ups and a resistive load often needs gmin stepping in ngspice's operating point, and with the high-threshold device it converges in at most 14 iterations at every load tried.

## Cell bench

benches/cell.sp places one cell between bench sources. It prints the current at vbp = 0.49 V, then finds the vbp that gives 1.5 uA with out at 0.94 V, and then the vcp at which the source and the cascode have equal margins (Vds less the model's vdsat). At that point it prints the margins, the switch drop and the output resistance (from a 1 Hz AC run). A transient with 0.5 ns edges through 1 kohm prints the voltage at which the two switch gates cross on each edge.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| iu_ua at vbp = 0.49 V | 1.361 | 0.419 | 3.130 |
| vbp_unit_v for 1.5 uA | 0.4750 | 0.3402 | 0.6412 |
| vcp_unit_v, margins balanced | 0.6477 | 0.4872 | 0.8595 |
| source_margin_mv = cascode_margin_mv | 218.8 | 174.6 | 244.7 |
| switch_drop_mv | 38.3 | 56.1 | 30.2 |
| rout_gohm at out = 0.94 V | 2.96 | 1.62 | 3.92 |
| crossing_turn_on_v | 0.0013 | 0.0009 | 0.0022 |
| crossing_turn_off_v | 0.682 | 0.742 | 0.604 |
| turn_on_delay_ns | 0.69 | 1.02 | 0.49 |
| turn_off_delay_ns | 2.84 | 4.11 | 2.08 |
| cascode_drain_kick_mv at turn-off | 227 | 297 | 85 |

With the cascode at 2.4 / 0.5 the output resistance at ss_cold was 0.46 Gohm at the best vcp. It is set by the source's output resistance times the cascode's gain, so the cascode was made longer and, to keep its vdsat, wider. 8 / 2 reaches 1.9 Gohm and was not taken because it doubles the gate load on vcp.

The turn-on edge, which is the only one during a ramp, crosses near 0 V, so both switches conduct while the current moves to out. The turn-off edge crosses at 0.6 V to 0.74 V. It follows from two inverters in series, because off can only fall after on has risen past the second inverter's threshold, which cannot be lower than the NMOS threshold. For about 1 ns both switches are weak and the cascode drain rises by up to 0.3 V. This edge happens only at the retrace, where every ramp unit turns off together and the buffer settles for four clocks, so it is left as it is.

## Mismatch

The source's threshold mismatch in the kit is 5.856 mV um / sqrt(W L), so 4.1 / 8.2 gives 1.01 mV. At a gm/Id near 7 /V that is 0.70 %. The table gives sigma(Iu)/Iu at vbp = 0.49 V, tt, from the cell bench with `--samples`.

| Source | Samples | sigma(Iu)/Iu |
|---|---|---|
| 3.4 / 6.8 | 8 | 1.00 % |
| 3.4 / 6.8 | 300 | 0.85 % |
| 4.1 / 8.2 | 8 | 0.85 % |
| 4.1 / 8.2 | 300 | 0.72 % |

The runs with 300 samples were made by hand with `signoff sim signoff/loud.toml cell --corner tt --samples 300` and are not part of CI.

## Array

cells/unit_array.spice is written by scripts/gen_unit_array.py, with one instance a site and no m. Ramp units are xramp0 to xramp254 on unit_on0 to unit_on254, fixed units xfixed0 to xfixed111 have in on vdd, trim group g is xtrim<g>_0 onwards on trim<g> (1, 2, 4, 8 and 16 units), and xspare0 and xspare1 have in on vss and dump their current. The site map and the dummy ring are the layout's. Wire capacitance of out, dump, vbp and vcp is not in the array.

## Matched resistors

cells/matched_resistors.spice has 18 res_high_po segments of w = 1.41 um and l = 114.6 um between two dummy segments with both ends on vss. From the kit's equation one segment is 221 ohm of heads plus 325 ohm/sq times (l + 0.247) / (w - 0.001), which is 26.67 kohm at 27 C. The simulated segment is 26.63 kohm at tt, 29.69 kohm at ss_cold (res high, 0 C) and 23.64 kohm at ff_hot (res low, 85 C), so RL = R / 17. Mismatch is 2.06 % um / sqrt(w l), 0.16 % a segment, and the ratio of one segment to 17 in parallel has a sigma near 0.17 %. A segment is 161 um2, 20 segments about 3200 um2 before spacing.

## Static sweep

benches/dac.sp drives the array from a bench diode-connected unit fed with 1.5 uA, with vcp 0.15 V above vbp, and trim at 16. The unit current is fixed rather than ratiometric here, so the span follows the sheet resistance (about 680 mV at ss_cold and 540 mV at ff_hot). At integration vtoi sets the current from vref and the matched segment.

A .dc sweep of the array did not converge from code to code. At many codes ngspice's Newton iteration fell back to dynamic gmin stepping, about 150 iterations of 26 ms each with KLU, so a sweep took far longer than the 2 minutes it was given, and the three corners were stopped before they finished.

The non-convergence was traced on a single cell with a resistive load. Newton cycles without converging (400 iterations were tried) at some load values and not at others, and neither reltol, abstol, vntol, gmin, bypass nor the solver changes that. Removing either driver pull-up, or holding the switch gates from sources, makes it converge in 6 to 15 iterations, and so does a .nodeset of the two gate nodes. Changing the pull-ups from pfet_01v8 to pfet_01v8_hvt makes the single cell converge at every load, but the 400-cell array still falls back to gmin stepping at most codes. A .nodeset of the 145 fixed, trim and spare cells brings the array to about 17 iterations a point, but with KLU each matrix load then takes 0.9 s instead of 26 ms, so that is slower still.

The static levels therefore come from a settled transient staircase of the whole circuit, not from .dc (loud/decks.py, and the note "Static code sweep: gmin stepping at every code"). Each code is held for 300 ns and read 10 ns before the next edge, and the 256 codes run as two staircases of 128 side by side, about 12 CPU-minutes a run. benches/dac.sp keeps the .dc sweep of the array alone with ideal bias for design work and is not registered.

## Step transient

benches/dac_steps.sp switches ramp units 0 to 24 one at a time, 100 ns apart, with 0.5 ns edges through 500 ohm, into matched_resistors, at ss_cold. It is run by hand and is not registered. Each run used one thread.

| maxstep | CPU (s) | timepoints | iterations | tau (ns) | error 60 ns after the edge (LSB) |
|---|---|---|---|---|---|
| 1 ns | 257 | 2861 | 9085 | 2.29 | 0.0001 |
| 2 ns | 150 | 1612 | 4805 | 2.33 | 0.00004 |
| 5 ns | 98 | 884 | 3430 | 2.33 | 0.0018 |

The step of code 10 to 11 is 2.624 mV at ss_cold, because the bench current is 1.5 uA on a high sheet resistance. The time constant, measured from the middle of the input edge to 63 % of the step, includes about 1 ns of driver delay. The levels at the ends of the steps agree within 1 uV between the three step limits, and the error at 60 ns is below 0.002 LSB in every case, so 5 ns is accurate enough for settling at this load. The CPU times were taken with the three runs and other jobs sharing the machine, and a run of 2 ns alone took 133 s. Scaled by steps, a full ramp of 256 steps and the retrace would take 17 to 27 CPU minutes a corner at 5 ns and 2 ns on the array alone, before the buffer, vtoi and the logic are added.

`.option klu` in the deck works. Without it ngspice uses Sparse 1.3, and the static sweep was much slower.
