# ramp_buffer offset change across the range

## Symptom

The static sweep prints offset_change_mv, the spread of V(far) less V(out_dac) over the 256 codes. Without mismatch it is 0.013 mV at tt and 0.007 mV at ff_hot. Under mismatch it reached 0.43 mV (0.18 LSB) in one sample of the CI run, against the 0.10 LSB (0.235 mV) that the INL budget gives the buffer.

## Cause

The settled levels of two 8-sample static runs, read again from their staircases, show the offset moving monotonically from about code 15 to about code 180 in every sample read again (all eight at ff_hot, the first five at tt) with a change above 0.05 mV, with half of the change below code 65 to 90 (an input near 0.46 V at ff_hot and 0.50 V at tt). Above code 180 it is flat within a few microvolts. The changes ran from 0.012 mV to 0.432 mV over the eight samples at ff_hot and from 0.076 mV to 0.550 mV over the eight at tt.

That window is where the starved NMOS pair (xn1, xn2, nfet_01v8_lvt 4/1 on a 5 uA tail) takes up its current. Once it conducts, it takes a share w of the input transconductance, so the offset moves by w times the difference between the NMOS pair's offset and the offset of everything else (the PMOS pair, the folding sinks and the top mirror, about 1.5 mV rms). The first estimate counted only the NMOS pair's own offset (3.9 mV sigma) with a weight near 0.05 and predicted a change near 0.18 mV sigma, so attempt a below, with the pair at 16/4, halved the change instead of dividing it by four. Over its eight samples the end-to-end change follows the offset at 0.28 V with a slope of -0.072 (correlation -0.83 to -0.89 at the three corners), so w is about 0.07 at the top of the range. The threshold sensitivity of each device was not simulated.

## Block bench

The block bench buffer_offset (benches/blocks.toml) holds ramp_buffer in unity gain on the nbias diode fed with 10 uA and sweeps the input from 0.28 V to 0.96 V in operating points 5 mV apart. It prints offset_change_mv, the offsets at 0.28 V, 0.60 V and 0.96 V, and the worst open-loop gain at 1 Hz over 18 levels (gain_min_db, on an open-loop copy with the column ladder). Without mismatch it gives 0.013 mV at tt, as the static sweep does.

    signoff sim benches/blocks.toml buffer_offset --corner tt --samples 8 -j 1 --out build/runs/base_tt
    python3 -m loud.sample_figures build/runs/base_tt buffer_offset offset_change_mv offset_0p28_mv offset_0p96_mv

Eight samples take about 3 CPU-minutes a corner. signoff's seeds give the same draw at every corner for the same netlist, and a netlist with other devices (attempt c) draws afresh. Each attempt was a copy of the cell in build/scratch/a to d, run at each corner with 8 samples into build/runs/NAME_CORNER:

| Buffer | Offset change, worst (mV) | rms (mV) | Samples over 0.235 mV | Worst gain (dB) |
|---|---|---|---|---|
| present (base) | 0.542 / 0.531 / 0.546 | 0.267 / 0.262 / 0.263 | 3 and 5, and 7 at ss_cold | 85.9 / 85.3 / 81.5 |
| a, NMOS pair 16/4 (w=16 l=4 nf=4) | 0.255 / 0.249 / 0.254 | 0.120 / 0.122 / 0.117 | 3 | |
| b, NMOS tail halved (w=4 l=2 nf=2, 2.5 uA) | 0.309 / 0.299 / 0.311 | 0.154 / 0.150 / 0.151 | 3 and 5 | |
| c, NMOS pair and tail removed | 0.083 / 0.096 / 0.087 | 0.043 / 0.049 / 0.047 | none | 86.2 / 87.1 / 82.1 |
| d, NMOS tail at a quarter (w=2 l=2 nf=1) | 0.167 / 0.158 / 0.170 | 0.088 / 0.085 / 0.089 | none | 85.9 / 86.7 / 81.5 |

Figures are at tt / ss_cold / ff_hot. A second draw of eight at tt (`--seed 2`) gave at most 0.459 mV and 0.281 mV rms, with three samples over, on the present buffer (base_tt_seed2), 0.057 mV and 0.033 mV rms in c (c_tt_seed2) and 0.140 mV and 0.094 mV rms in d (d_seed2_tt). The spread of the present buffer matches the whole-circuit runs, so the block bench stands in for the static sweep on this item. Attempt a halves the change and b takes the rms to 0.15 mV, but neither removes sample 3, which has -2.93 mV of offset at 0.28 V and moves by 0.25 mV whatever the NMOS pair's own offset. What remains in c is close to a straight line that the end-point fit takes out as gain error. Attempt d has the same devices as the present buffer, so its draws are those of the base runs. Its samples 3 and 5 reach 0.17 mV and 0.14 mV, and the change follows the offset at 0.28 V with a slope of -0.038 at tt and ss_cold and -0.033 at ff_hot, about half that of a. Its quarter tail is one of the 2/2 fingers of the sink line instead of four, and a scratch operating-point deck (build/scratch/tailcheck) put 1.00 uA through it at 0.6 V and 1.06 uA at 0.9 V at tt, against 4.06 uA and 4.78 uA before, with 0.99 uA at ss_cold and 1.15 uA at ff_hot at 0.9 V.

## Cost of the attempts

stab_buffer ran from each copy on the whole circuit with the schematic array (`signoff sim signoff/loud.toml stab_buffer --corner C --schematic -j 1`), the buffer bench ran at each corner, and the input capacitance comes from a scratch ac deck of the unity-gain buffer with the ladder at 1 MHz (build/buffer_cost.sp). Run folders build/runs/stab_buffer_{a,c,d}_{tt,ss_cold,ff_hot}, stab_base_tt, stab_buffer_base_{ss_cold,ff_hot}, buffer_{base,a,c}_{tt,ss_cold,ff_hot}, buffer_d_{tt,ff_hot} and cost_{base,a,c}_tt.

| Figure | Present | a | c | d |
|---|---|---|---|---|
| phase margin, worst of codes 0, 128, 255, tt / ss_cold / ff_hot (deg) | 62.5 / 62.2 / 59.6 | 62.6 / 62.4 / 59.6 | 62.5 / 62.2 / 59.5 | 62.5 / 62.2 / 59.6 |
| loop bandwidth at code 128, tt / ss_cold / ff_hot (MHz) | 14.9 / 13.2 / 15.5 | 14.7 at tt | 14.1 at tt | 14.4 / 12.7 / 14.7 |
| settle_error_lsb, one LSB at mid-code, 50 ns, tt / ss_cold / ff_hot | 0.0004 / 0.011 / 0.004 | 0.003 / 0.009 / 0.007 | 0.003 / 0.007 / 0.023 | 0.003 at tt, 0.017 at ff_hot |
| settle_error_lsb at nbias 8 uA, tt / ff_hot | 0.023 / 0.028 | 0.036 at ff_hot | 0.048 at ff_hot | 0.016 / 0.043 |
| retrace_ns, tt / ff_hot | 168 / 179 | 173 at tt | 168 at tt | 167 / 181 |
| noise_mv at far, 1 kHz to 1 GHz, tt / ff_hot | 0.108 / 0.120 | 0.109 / 0.121 | 0.109 / 0.122 | 0.109 / 0.121 |
| input capacitance at 0.28 V / 0.60 V / 0.96 V, tt (fF) | 34 / 26 / 21 | 237 / 121 / 93 | 20 / 18 / 16 | |
| gain at 0.96 V, buffer bench, tt / ff_hot (dB) | 89.2 / 89.7 | | about 2 dB higher at each corner | 90.8 / 91.3 |
| buffer supply at tt (uA) | 180.6 | 180.9 | 176.5 | 177.7 |

The phase margins do not move, and the settling errors stay below 0.05 LSB against 0.5 LSB. The 16/4 pair adds about 0.2 pF on out_dac near the bottom of the range, some 8 % on its time constant.

## Decision

Attempt c met the budget with the most margin, but the specification describes the buffer as a complementary-input folded-cascode OTA in unity gain, so c changes the specified architecture and cannot land. Its one whole-circuit run, the static sweep at tt without mismatch on the schematic array (`signoff sim signoff/loud.toml static --corner tt --samples 0 --schematic -j 1` from build/scratch/c, run folder build/runs/static_c_tt, 17.7 CPU-minutes), gave 0.014 LSB of INL, 0.004 LSB of DNL, a span of 599.7 mV and an offset change of 0.015 mV. Attempt d keeps the complementary input and met 0.235 mV at every sample and corner run, at most 0.170 mV (ff_hot, sample 3). The margin is not large, because the budget is about 2.7 times its rms of about 0.09 mV, and a larger draw would be needed before any yield is claimed. Attempt d2 (the quarter tail with the 16/4 pair) was not run, because d met the budget at every sample.

Attempt d is in cells/ramp_buffer.spice (xntail at w=2 l=2 nf=1) from commit a5dcc03. In the CI run of that commit (`.ci/run` on a clean clone, 2026-12-24 from 06:03 UTC) the static bench's offset_change_mv was at most 0.220 mV over the eight mismatch samples at tt (sample 7, which read 0.550 mV with the old tail), and 0.013 mV to 0.031 mV at the three corners without mismatch. The worst INL over the samples fell from 0.180 LSB to 0.165 LSB. Every other row of the whole circuit was judged on the new tail in the same run.
