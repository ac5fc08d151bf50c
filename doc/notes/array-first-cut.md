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

The output resistance is set by the source's output resistance times the cascode's gain, so the cascode was made longer and, to keep its vdsat, wider. 8 / 2 reaches 1.9 Gohm and was not taken because it doubles the gate load on vcp. The pull-ups are pfet_01v8_hvt because with pfet_01v8 a single cell with a resistive load often needs gmin stepping, and with the high-threshold device it converges in at most 14 iterations at every load tried.

## Cell bench

benches/cell.sp places one cell between bench sources. It prints the current at vbp = 0.49 V, finds the vbp that gives 1.5 uA with out at 0.94 V and the vcp at which the source and the cascode have equal margins (Vds less vdsat), and there prints the margins, the switch drop and the output resistance (1 Hz AC). A transient with 0.5 ns edges through 1 kohm prints where the two switch gates cross on each edge.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| iu_ua at vbp = 0.49 V | 1.361 | 0.419 | 3.130 |
| vbp_unit_v for 1.5 uA | 0.4750 | 0.3402 | 0.6412 |
| vcp_unit_v, margins balanced | 0.6477 | 0.4872 | 0.8595 |
| source_margin_mv = cascode_margin_mv | 218.8 | 174.6 | 244.7 |
| switch_drop_mv | 38.3 | 56.1 | 30.2 |
| rout_gohm at out = 0.94 V | 2.96 | 1.62 | 3.92 |
| crossing_turn_on_v, crossing_turn_off_v | 0.0013, 0.682 | 0.0009, 0.742 | 0.0022, 0.604 |
| turn_on_delay_ns, turn_off_delay_ns | 0.69, 2.84 | 1.02, 4.11 | 0.49, 2.08 |
| cascode_drain_kick_mv at turn-off | 227 | 297 | 85 |

The turn-on edge, the only one during a ramp, crosses near 0 V, so both switches conduct while the current moves to out. The turn-off edge crosses at 0.6 V to 0.74 V, because off can only fall after on has risen past the second inverter's threshold. For about 1 ns both switches are weak and the cascode drain rises by up to 0.3 V. This happens only at the retrace, where every ramp unit turns off together and the buffer settles for four clocks, so it is left as it is.

The kit's threshold mismatch of 5.856 mV um / sqrt(W L) gives 1.01 mV for 4.1 / 8.2, about 0.70 % at a gm/Id near 7 /V. At vbp = 0.49 V, tt, the cell bench with `--samples` gave sigma(Iu)/Iu of 1.00 % (8 samples) and 0.85 % (300) for 3.4 / 6.8, and 0.85 % (8) and 0.72 % (300) for 4.1 / 8.2. The runs of 300 were made by hand with `signoff sim signoff/loud.toml cell --corner tt --samples 300`.

## Array and load

cells/unit_array.spice is written by scripts/gen_unit_array.py, with one instance a site and no m: ramp units xramp0 to xramp254 on unit_on0 to unit_on254, fixed units xfixed0 to xfixed111 with in on vdd, trim group g from xtrim<g>_0 on trim<g> (1, 2, 4, 8 and 16 units), and xspare0 and xspare1 with in on vss. The site map and the dummy ring are the layout's.

cells/matched_resistors.spice has 18 res_high_po segments of w = 1.41 um and l = 114.6 um between two dummy segments on vss, so RL = R / 17. One segment is 26.63 kohm at tt, 29.69 kohm at ss_cold and 23.64 kohm at ff_hot (26.67 kohm at 27 C from the kit's equation). Its mismatch is 0.16 % a segment, and the ratio of one segment to 17 in parallel has a sigma near 0.17 %.

## Static sweep

benches/dac.sp drives the array from a bench diode-connected unit fed with 1.5 uA, vcp 0.15 V above vbp and trim at 16. A .dc sweep of the array did not converge from code to code. At many codes ngspice fell back to dynamic gmin stepping, about 150 iterations of 26 ms each with KLU, so a sweep took far longer than the 2 minutes it was given, and the three corners were stopped.

On a single cell with a resistive load Newton cycles without converging (400 iterations were tried) at some loads and not at others, and neither reltol, abstol, vntol, gmin, bypass nor the solver changes that. Removing either pull-up, holding the switch gates from sources or a .nodeset of the two gate nodes makes it converge in 6 to 15 iterations. hvt pull-ups make the single cell converge at every load, but the 400-cell array still falls back to gmin stepping at most codes. A .nodeset of the 145 fixed, trim and spare cells brings the array to about 17 iterations a point, but each matrix load then takes 0.9 s instead of 26 ms.

The static levels therefore come from a settled transient staircase of the whole circuit (loud/decks.py, and the note "Static code sweep: gmin stepping at every code"), each code held 300 ns and read 10 ns before the next edge, in two staircases of 128 codes side by side, about 12 CPU-minutes a run. benches/dac.sp keeps the .dc sweep for design work and is not registered.

## Step transient

benches/dac_steps.sp, run by hand on one thread, switches ramp units 0 to 24 one at a time, 100 ns apart, with 0.5 ns edges through 500 ohm into matched_resistors at ss_cold. With a maxstep of 1 ns, 2 ns and 5 ns it took 257 s, 150 s and 98 s of CPU (2861, 1612 and 884 time points, 9085, 4805 and 3430 iterations), the time constant was 2.29 ns, 2.33 ns and 2.33 ns, and the error 60 ns after the edge 0.0001, 0.00004 and 0.0018 LSB. The levels agree within 1 uV, so 5 ns is accurate enough at this load. The CPU times were shared with other jobs, and 2 ns alone took 133 s. Scaled by steps, a full ramp and retrace would take 17 to 27 CPU-minutes a corner at 5 ns and 2 ns on the array alone. Without `.option klu` ngspice uses Sparse 1.3, and the static sweep was much slower.
