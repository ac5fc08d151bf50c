# Model of errors and noise

The model (loud/model.py) gives the far-end level of code n at start trim t and gain trim g as

    V(n, t, g) = (112 + t + n) * (Vref + Vos) * 480 / (255 * (465 + g)) * ratio(V) * unit(V) + buffer(V)

with V the level of out_dac, solved as a fixed point because the ratio and unit terms depend on it. The reference segment carries 14 units and (17 + g)/32 of a unit, so the equation reduces to (112 + t + n) * (Vref + Vos) / 255 at the nominal g = 15. Each unit's current error enters the count of units as a weight (1 + e), and the reference's current divides it. That current is the sum of (1 + e) over the 14 reference units, plus the gain trim's share: its two unit-geometry sources give (1 + e1) + (1 + e2), which the 64 divider devices split in proportion to their own (1 + d), and the 17 fixed devices and the groups of 1, 2, 4, 8 and 16 that g turns on carry their part into rbias. The sources' errors are drawn with the unit's sigma and the divider's with a sigma of their own.

The span against g is the model's level of code 255 less code 0 at each of the 32 codes. The gain trim's range is the smaller of |span(0)/span(15) - 1| and |span(31)/span(15) - 1|, a step is the fall of the span from one code to the next in percent of span(15), and the worst step is the one farthest from 0.2 %, as in the gain bench. Without errors the range is 1/31 (3.23 %) on both sides, and the steps fall from 0.2215 % at g = 0 to 0.1955 % at g = 30.

Noise is modelled at code 128 as uncorrelated parts, each integrated from 1 kHz to 1 GHz. The units' own current noise and vtoi's share of the array's current (the reference loop, its segment and the 100 kohm filter, which move every unit together) reach the far end through the transimpedance from out_dac. The load segments, the buffer, the column ladder and vtoi's share through the buffer's bias are taken at the far end of the output stage.

## Extraction

The model bench (loud/bench_model.py, bench model in signoff/loud.toml) runs every block simulation at the corner through the header and netlist that signoff writes, on the project's subcircuits and the extracted array. vtoi biases every block as it does in the whole circuit, from vref through 100 ohm. Ideal sources only hold a block's output at a level or drive the buffer's input.

| Parameter | Block simulation | Method |
|---|---|---|
| Vos | vtoi on matched_resistors, operating point | V(rbias) less V(vref) |
| reference current, R_bias | the same at g = 15, an ammeter in series with the bias segment | R_bias = V(rbias) / I, and the reference current I / 15 |
| unit(V) | a unit_cell on vtoi's vbp_array and vcp, its output on a source swept from 0.25 V to 1.0 V in 5 mV steps | the swept current over the reference current |
| ratio(V) | the load segments of the same bank on the swept source | 17 * V / I_load over R_bias |
| buffer(V) | ramp_buffer in unity gain on the column load, nbias from vtoi, input swept from 0.28 V to 0.96 V in 5 mV steps | far-end level less input |
| sigma(Iu)/Iu | 256 unit cells on vtoi's lines, outputs at 0.6 V, the kit's mismatch on | standard deviation over the mean of the 256 currents |
| sigma of a divider share | 32 gain_trim blocks on vtoi's vbp_array, each output at 0.6 V and each supply through its own ammeter, a .dc step through g = 0, 1, 2, 4, 8 and 16, the kit's mismatch on | each part's share of its block's supply current (17 fixed, the five groups, 16 to vss), pooled over parts as sum(n * var) = sigma^2 * 6, each share taken against its mean over the 32 blocks |
| buffer samples | 16 copies of ramp_buffer in unity gain, each on its own column load, nbias from vtoi, inputs swept from 0.28 V to 0.96 V in 10 mV steps, the kit's mismatch on | far-end level less input, for each copy |
| array current noise | vtoi and unit_array at code 128 and trim 16, out_dac held at the model's level of code 128, .noise of the array's current sensed at 1 V/A | current density of the units and vtoi together |
| units' own noise | unit_array alone, vbp_array and vcp held by noiseless sources at vtoi's levels from the operating point, otherwise as above | current density; vtoi's share is the array's density less this one, in power |
| output noise and transimpedance | matched_resistors and ramp_buffer on the column load, the array's current from a noiseless source into out_dac, nbias from vtoi | .noise at the far end, integrated for each block as the noise bench groups it, and .ac of the far end for 1 A into out_dac |

The kit switches its device mismatch on with `.param MC_MM_SWITCH=1` and draws one value for every device instance from the generator that `.option seed` starts. The header signoff writes for a corner without samples has the switch at 0, so the bench writes a copy with the switch at 1 and seed 1 for the three mismatch decks alone. Because vtoi's own mismatch moves every cell's current together, it cancels in sigma over mean. In the same way each gain trim's sources cancel in its shares, and the shares are taken against their mean over the sample, so that the drain of the devices to vss, 0.6 V below the others, does not count as mismatch. The noise decks select the Sparse solver, because KLU breaks .noise in this build of ngspice. The whole circuit's static sweep is the bench's own, built and read with the same staircase deck and reader as the static bench, without mismatch. The whole circuit's noise is a .noise run at code 128, as in the noise bench.

## Figures

The bench prints the agreement of the model's INL with the transistors' INL (both end-point fit, worst difference over every code), the yield of 1000 model instances within 0.5 LSB (unit errors drawn with numpy's default_rng at seed 20240), the model's noise beside the whole circuit's .noise estimate, and the model's start before trim beside the transistors' code 0 at trim 16. It also predicts the gain bench's figures: the gain trim's range and worst step of the model without errors (gain_range_pct, gain_step_worst_pct), and over the same 1000 instances the smallest range and the step farthest from 0.2 % (gain_range_instances_pct, gain_step_worst_instances_pct). The run folder keeps model_inl.txt (code, transistor INL, model INL) and yield_inl.txt (the worst INL of each instance). Each instance draws every unit's error, its gain trim sources' and divider devices' errors, and takes the next of the 16 buffer curves. The segments' mismatch is not drawn, because the 17 load segments in parallel change the gain alone, which the end-point fit removes. The buffer's 16 curves repeat, so the yield's tail rests on 16 draws of the buffer and not 1000.

## Results at tt

The model bench ran at tt in the CI run of commit a5dcc03 (`.ci/run` on a clean clone, 2026-12-24 from 06:03 UTC), on the extracted array and with the buffer's NMOS tail at a quarter, and both rows were met. The model's worst INL was 0.0076 LSB against the transistors' 0.0175 LSB, and the two agreed within 0.0102 LSB (code 125). The model gave a start before trim of 301.11 mV and a span of 599.76 mV, against 301.11 mV and 599.75 mV on transistors, and 0.128 mV of noise at code 128 against the .noise estimate's 0.123 mV. All 1000 instances fell within 0.5 LSB, the worst at 0.236 LSB.

The model's noise is 0.104 mV from the buffer, 0.052 mV from the units' own noise, 0.036 mV from vtoi, 0.031 mV from the column ladder and 0.027 mV from the load segments. The parameters were a loop offset of -0.19 mV, a unit current of 1.499 uA with 2.87 Gohm of output resistance at 0.94 V, a segment ratio of 1.0000 at code 128, a buffer offset of 16 uV that changes by 12 uV over the ramp, and sigma(Iu)/Iu of 0.687 % over 256 cells. The buffer curves of the mismatch sample change by up to 0.16 mV over the ramp. The run took 24.8 CPU-minutes and 7.3 minutes of wall time: 4.3 for the block simulations, 19.4 for the four staircases and 1.1 for the whole circuit's .noise run.

The transistors' INL carries a step of about 0.01 LSB at code 128 and a rise below it that the model does not have. Both come from the staircase, whose parts each start from their own operating point while vbp_array, behind its 7 us filter, drifts through the holds (the note on the static sweep's convergence). The agreement figure includes them. Before the buffer change, the same bench on commit 57bc7e0 (05:31 to 05:48 UTC) gave an agreement of 0.0104 LSB, a yield of 100 % with the worst instance at 0.264 LSB and 29.7 CPU-minutes, and the buffer curves of the mismatch sample then changed by up to 0.53 mV over the ramp.

With the gain trim in vtoi (commit 019233a of an earlier cut, not in this history, run outside CI on 2026-12-25 from 02:43 to 02:45 UTC, `signoff sim` at tt into build/signoff/hm_model_tt_019233a_2), the whole circuit at g = 15 and the model agreed within 0.00008 LSB (code 123), with a worst INL of 0.0075 LSB on both. Start and span were 301.05 mV and 599.64 mV on both, and all 1000 instances fell within 0.5 LSB, the worst at 0.210 LSB. sigma(Iu)/Iu was 0.646 % and the divider's share sigma 1.30 % over 32 blocks, about half again what the unit's sigma scaled by area would give, probably because a divider device runs at a third of the unit's current density. The model predicts spans of 618.98 mV at g = 0 and 580.30 mV at g = 31, a gain range of 3.225 % and a worst step of 0.2214 % (from g = 0) without errors, and over the 1000 instances a smallest range of 3.165 % and steps from 0.162 % to 0.258 %, the worst at the carry from 15 to 16, inside the gain bench's 3 % and its 0.1 % to 0.3 %. The run took 3.5 CPU-minutes and 2.3 minutes of wall time, 0.57 CPU-minutes of it for the divider's mismatch deck.

## Planted fault

The fault miller_input_well_on_vdd ties the well of miller_amp's input device xinn to vdd instead of the shared tail. Body effect raises that device's threshold, and the V-to-I loop settles with an offset. On a patched copy the startup bench at tt gave a loop error of 4.40 % against its limit of 1 % (0.032 % without the fault in the CI run), so the row startup fails. The blocks deck of the model on the patched netlist moved the model's loop offset from -0.19 mV to +26.49 mV, its start from 301.11 mV to 314.50 mV and its span from 599.76 mV to 626.43 mV. In the CI run of commit a5dcc03 signoff applied the patch and startup failed at all three corners, from 1.36 % to 9.73 % (ff_hot). The model's whole bench was not run on the patched copy.

## Failures met

The whole circuit's .noise run first stopped with "doAnalyses: ac input not found", because the whole-circuit deck gives vreference a DC value only. The noise deck sets `alter @vreference[acmag] = 1` before the analysis. The output stage's noise2 plot first held only onoise_total, because ngspice lists each device's integrated noise only when the .noise line has its points-per-summary field, so the deck ends its noise line with 1, as the noise bench does.

Every point of the blocks' DC sweeps falls into dynamic gmin stepping, as the whole circuit's .dc does, so the blocks deck takes about 85 s for its 151 points of the unit's sweep and 137 of the buffer's. The figures were not affected, and the deck was left so.
