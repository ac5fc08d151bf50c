# ramp_buffer offset change across the range

## Symptom

The static sweep prints offset_change_mv, the spread of V(far) less V(out_dac) over the 256 codes. Without mismatch it is 0.013 mV at tt and 0.007 mV at ff_hot. Under mismatch it reached 0.43 mV (0.18 LSB) in one sample of the CI run, against the 0.10 LSB that the INL budget gives the buffer.

## Where it comes from

The settled levels of two 8-sample static runs, read again from their staircases, show where the offset moves. In every sample with a change above 0.05 mV the offset moves monotonically from about code 15 to about code 180, and half of the change lies below code 65 to code 90 (an input near 0.46 V at ff_hot and 0.50 V at tt). Above code 180 it is flat within a few microvolts, so the PMOS pair's approach to its top end adds nothing.

| Run | Sample | Offset at code 0 (mV) | Offset at code 255 (mV) | Change (mV) | Half of the change by code |
|---|---|---|---|---|---|
| ff_hot | 1 | -1.163 | -0.802 | 0.361 | 71 |
| ff_hot | 2 | 0.927 | 1.154 | 0.231 | 65 |
| ff_hot | 3 | -0.103 | -0.306 | 0.204 | 73 |
| ff_hot | 4 | 3.116 | 2.684 | 0.432 | 72 |
| ff_hot | 5 | 1.927 | 1.922 | 0.012 | |
| ff_hot | 6 | -0.393 | -0.537 | 0.149 | 69 |
| ff_hot | 7 | -0.183 | -0.409 | 0.231 | 73 |
| ff_hot | 8 | -0.879 | -0.830 | 0.053 | 61 |
| tt | 1 | -2.484 | -2.553 | 0.076 | 77 |
| tt | 2 | -2.585 | -2.461 | 0.124 | 90 |
| tt | 3 | -1.176 | -0.942 | 0.246 | 85 |
| tt | 4 | 1.016 | 0.840 | 0.182 | 88 |
| tt | 5 | -0.005 | -0.104 | 0.102 | 86 |

Samples 6 to 8 at tt changed by 0.089, 0.550 and 0.078 mV; their curves were not read again.

That window is where the starved NMOS pair (xn1, xn2, nfet_01v8_lvt 4/1 on a 5 uA tail) takes up its current. Once it conducts, the input offset becomes the mean of the two pairs' offsets weighted by their transconductances, so it moves by about gm_n / (gm_n + gm_p) times the difference of the two pairs' offsets. The NMOS pair is small, and its offset sigma from the kit's threshold mismatch (5.46 mV um for nfet_01v8_lvt) is 3.9 mV. Both pairs run in weak inversion, gm_n at 2.5 uA a side against gm_p at 50 uA a side, so the weight is near 0.05 and the change has a sigma near 0.18 mV. The spread of the samples above (end to end, about 0.24 mV rms at ff_hot and 0.15 mV rms over the first five at tt) agrees with that, and the change moves to lower codes at ff_hot, where the NMOS threshold is lower. The PMOS pair (240/0.5 low-Vt, 1.4 mV of offset sigma) sets the offset itself, which moves the start and not the INL.

The threshold sensitivity of each buffer device was not simulated, so the attribution to the NMOS pair rests on the window above and on this estimate.

## Fix

The change scales with the NMOS pair's offset, so its area is the lever. At 16/4 (W/L kept at 4, so its weak-inversion gm and its weight stay as they are) the pair's offset sigma falls to 1.0 mV and the change to about 0.05 mV rms, near 0.02 LSB, an estimate from the pair's area, not a simulation. The pair then adds about 0.3 pF to each input, on the out_dac node (about 2.5 pF behind 1.57 kohm) and on out. Halving the NMOS tail current would halve the weight instead; its effect at the bottom of the range was not simulated.

The buffer was not changed. The larger pair needs stab_buffer, settling and the static sweep at every corner again, which did not fit in this run of work.

## Block bench

The block bench buffer_offset (in the design-work configuration benches/blocks.toml) holds ramp_buffer in unity gain on the nbias diode fed with 10 uA, as the buffer bench does, and sweeps the input from 0.28 V to 0.96 V in operating points 5 mV apart. It prints offset_change_mv (the largest less the smallest of out minus inp), offset_end_to_end_mv, the offsets at 0.28 V, 0.60 V and 0.96 V, and the worst open-loop gain at 1 Hz over 18 levels from 0.28 V to 0.96 V (gain_min_db, on the bench's open-loop copy with the column ladder). Each sample also writes its offset curve to offset_curve.txt.

    signoff sim benches/blocks.toml buffer_offset --corner tt --samples 8 -j 1 --out build/runs/base_tt
    python3 -m loud.sample_figures build/runs/base_tt buffer_offset offset_change_mv offset_0p28_mv offset_0p96_mv

The second command reads the figures of every sample back from its log and prints their table with the worst and the rms of the first figure. Eight samples take about 3 CPU-minutes at each corner. signoff's seeds give the same mismatch draw at every corner for the same netlist, so a sample can be followed across the corners, but a netlist with other devices (attempt c) draws afresh.

Without mismatch the bench gives 0.013 mV at tt, as the static sweep does. On the present buffer, with eight samples:

| Sample | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 0.033 | 0.026 | 0.066 |
| 2 | 0.080 | 0.064 | 0.090 |
| 3 | 0.542 | 0.531 | 0.546 |
| 4 | 0.020 | 0.023 | 0.038 |
| 5 | 0.457 | 0.441 | 0.439 |
| 6 | 0.050 | 0.051 | 0.043 |
| 7 | 0.232 | 0.238 | 0.207 |
| 8 | 0.074 | 0.088 | 0.062 |
| worst | 0.542 | 0.531 | 0.546 |
| rms | 0.267 | 0.262 | 0.263 |

Offset change in mV. Run folders build/runs/base_tt, base_ss_cold and base_ff_hot of the branch buffer. The spread matches that of the whole-circuit runs above (0.55 mV worst, 0.15 mV to 0.24 mV rms), so the block bench stands in for the static sweep on this item. Two of the eight samples exceed the 0.235 mV of the INL budget at every corner, and a third at ss_cold. The worst open-loop gain is 85.9 dB at tt, 85.3 dB at ss_cold and 81.5 dB at ff_hot, where it sits at 0.28 V.

## Attempt a, NMOS pair at 16/4

xn1 and xn2 were made nfet_01v8_lvt w=16 l=4 nf=4 in a copy of the cell (build/scratch/a), everything else as it is.

| Sample | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 0.020 | 0.026 | 0.032 |
| 2 | 0.022 | 0.009 | 0.038 |
| 3 | 0.255 | 0.249 | 0.254 |
| 4 | 0.066 | 0.073 | 0.083 |
| 5 | 0.095 | 0.092 | 0.088 |
| 6 | 0.024 | 0.018 | 0.028 |
| 7 | 0.145 | 0.153 | 0.126 |
| 8 | 0.119 | 0.134 | 0.110 |
| worst | 0.255 | 0.249 | 0.254 |
| rms | 0.120 | 0.122 | 0.117 |

Run folders build/runs/a_tt, a_ss_cold and a_ff_hot. The change is halved, not divided by four as estimated, and sample 3 still misses 0.235 mV at every corner. The estimate left out the rest of the amplifier. Once the NMOS pair conducts, it takes a share w of the input transconductance, so the offset moves by w times the difference between the NMOS pair's offset and the offset of everything else (the PMOS pair, the folding sinks and the top mirror, about 1.5 mV rms). The larger pair removes only the first part. Over the eight samples of attempt a the end-to-end change follows the offset at 0.28 V with a slope of -0.072 (correlation -0.88 at tt, -0.83 at ff_hot, -0.89 at ss_cold), so w is about 0.07 at the top of the range, and sample 3, with -2.93 mV of offset at 0.28 V, moves by 0.25 mV whatever the NMOS pair's own offset.

## Attempt b, NMOS tail halved

xntail was made w=4 l=2 nf=2 (2.5 uA) in build/scratch/b, with the 4/1 pair kept.

| Sample | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 0.042 | 0.037 | 0.076 |
| 2 | 0.065 | 0.050 | 0.074 |
| 3 | 0.309 | 0.299 | 0.311 |
| 4 | 0.034 | 0.042 | 0.058 |
| 5 | 0.258 | 0.246 | 0.238 |
| 6 | 0.022 | 0.021 | 0.023 |
| 7 | 0.131 | 0.136 | 0.107 |
| 8 | 0.053 | 0.067 | 0.043 |
| worst | 0.309 | 0.299 | 0.311 |
| rms | 0.154 | 0.150 | 0.151 |

Run folders build/runs/b_tt, b_ss_cold and b_ff_hot. Halving the weight takes the rms from 0.26 mV to 0.15 mV, and samples 3 and 5 still miss at every corner, 5 only just at ff_hot.

## Attempt c, NMOS pair removed

Both attempts above scale the change, and neither reaches the budget at sample 3, so the third removes its cause. xntail, xn1 and xn2 were deleted in build/scratch/c, which leaves the PMOS low-Vt pair alone on the input, as the plan's description of the buffer already has it carry the whole range.

| Sample | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 0.036 | 0.050 | 0.031 |
| 2 | 0.083 | 0.096 | 0.087 |
| 3 | 0.031 | 0.030 | 0.036 |
| 4 | 0.045 | 0.045 | 0.057 |
| 5 | 0.030 | 0.041 | 0.021 |
| 6 | 0.025 | 0.026 | 0.037 |
| 7 | 0.037 | 0.044 | 0.048 |
| 8 | 0.018 | 0.020 | 0.023 |
| worst | 0.083 | 0.096 | 0.087 |
| rms | 0.043 | 0.049 | 0.047 |

Run folders build/runs/c_tt, c_ss_cold and c_ff_hot. The netlist has three devices fewer, so these are new draws, and the offsets at 0.28 V differ from those of the other runs even though the NMOS pair is off there. A second draw of eight at tt (`--seed 2`, build/runs/c_tt_seed2) gave at most 0.057 mV and 0.033 mV rms, with offsets from -3.9 mV to 3.6 mV, where the present buffer with the same seeds (build/runs/base_tt_seed2) gave 0.459 mV worst, 0.281 mV rms and three samples over the budget. What remains is close to a straight line over the range (sample 2 at tt falls from -1.089 mV to -1.172 mV in even steps), which the end-point fit of the INL takes out as gain error, and it does not follow the offset (correlation under 0.5).

The worst open-loop gain from 0.28 V to 0.96 V over the eight samples is 86.2 dB at tt, 87.1 dB at ss_cold and 82.1 dB at ff_hot, each at least as high as the present buffer's, so the PMOS pair alone holds the 80 dB line of the INL budget at the three corners. The buffer bench's gain at 0.96 V rises by about 2 dB at each corner.

## What the attempts cost

The stability deck stab_buffer ran on the whole circuit with the schematic array (`signoff sim signoff/loud.toml stab_buffer --corner C --schematic -j 1`, because the drawn array is not built in this worktree), from each copy. The buffer bench ran at each corner, and the input capacitance at tt comes from a scratch deck (build/buffer_cost.sp, an ac of the unity-gain buffer with the ladder at 1 MHz, not committed).

| Figure | Corner | Present | a, 16/4 pair | c, no NMOS pair |
|---|---|---|---|---|
| phase margin (deg), worst of codes 0, 128, 255 | tt | 62.5 | 62.6 | 62.5 |
| | ss_cold | 62.2 | 62.4 | 62.2 |
| | ff_hot | 59.6 | 59.6 | 59.5 |
| loop bandwidth at code 128 (MHz) | tt | 14.9 | 14.7 | 14.1 |
| settle_error_lsb, one LSB at mid-code, 50 ns | tt | 0.0004 | 0.003 | 0.003 |
| | ss_cold | 0.011 | 0.009 | 0.007 |
| | ff_hot | 0.004 | 0.007 | 0.023 |
| settle_error_lsb at nbias 8 uA | ff_hot | 0.028 | 0.036 | 0.048 |
| retrace_ns | tt | 168 | 173 | 168 |
| noise_mv at far, 1 kHz to 1 GHz | tt | 0.108 | 0.109 | 0.109 |
| | ff_hot | 0.120 | 0.121 | 0.122 |
| input capacitance at 0.28 V / 0.60 V / 0.96 V (fF) | tt | 34 / 26 / 21 | 237 / 121 / 93 | 20 / 18 / 16 |
| buffer supply (uA) | tt | 180.6 | 180.9 | 176.5 |

Run folders build/runs/stab_buffer_{a,c}_{tt,ss_cold,ff_hot}, stab_base_tt, stab_buffer_base_{ss_cold,ff_hot}, buffer_{base,a,c}_{tt,ss_cold,ff_hot} and cost_{base,a,c}_tt. The larger pair costs little besides about 0.2 pF more on out_dac near the bottom of the range, which lengthens the out_dac time constant (1.57 kohm into about 2.5 pF) by some 8 %. Removing the pair costs about 0.8 MHz of loop bandwidth at mid-code and leaves every figure above far inside its limit. The settling errors are all below 0.05 LSB against 0.5 LSB, and their differences are of the order of the ringing that the 50 ns sample point catches.

## Attempt d, NMOS tail at a quarter

The specification describes the buffer as a complementary-input folded-cascode OTA in unity gain, so attempt c changes the specified architecture and cannot land. Attempt d keeps the NMOS pair at 4/1 and cuts its tail to a quarter. In build/scratch/d the line

    xntail ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3

became

    xntail ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

which is one of the 2/2 fingers of the sink line instead of four. A scratch operating-point deck without mismatch (build/scratch/tailcheck, not committed) put a sense source in the tail's drain. At tt the tail carries 1.00 uA at an input of 0.6 V and 1.06 uA at 0.9 V, against 4.06 uA and 4.78 uA for the present four fingers, so the ratio is 0.25 at mid-range and 0.22 at the top. At ss_cold it is 0.99 uA at 0.9 V and at ff_hot 1.15 uA.

| Sample | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 0.049 | 0.044 | 0.081 |
| 2 | 0.055 | 0.041 | 0.065 |
| 3 | 0.167 | 0.158 | 0.170 |
| 4 | 0.047 | 0.055 | 0.069 |
| 5 | 0.136 | 0.130 | 0.117 |
| 6 | 0.028 | 0.022 | 0.038 |
| 7 | 0.071 | 0.075 | 0.049 |
| 8 | 0.041 | 0.054 | 0.033 |
| worst | 0.167 | 0.158 | 0.170 |
| rms | 0.088 | 0.085 | 0.089 |

Offset change in mV. Run folders build/runs/d_tt, d_ss_cold and d_ff_hot. The netlist has the same devices as the present one, so the draws are those of the base runs and of attempts a and b, and samples 3 and 5, which missed before, now reach 0.17 mV and 0.14 mV. A second draw of eight at tt (`--seed 2`, build/runs/d_seed2_tt) gave at most 0.140 mV and 0.094 mV rms, where the present buffer on the same draw (build/runs/base_tt_seed2) gave 0.459 mV and 0.281 mV rms. The end-to-end change still follows the offset at 0.28 V, with a slope of -0.038 at tt and ss_cold and -0.033 at ff_hot (correlation -0.63, -0.67 and -0.54), about half that of attempt a.

The worst open-loop gain from 0.28 V to 0.96 V over the eight samples is 85.9 dB at tt, 86.7 dB at ss_cold and 81.5 dB at ff_hot, against 85.9 dB, 85.3 dB and 81.5 dB for the present buffer. At tt and ff_hot it sits at 0.28 V, where the NMOS pair is off.

| Figure | Corner | Present | d, quarter tail |
|---|---|---|---|
| phase margin (deg), worst of codes 0, 128, 255 | tt | 62.5 | 62.5 |
| | ss_cold | 62.2 | 62.2 |
| | ff_hot | 59.6 | 59.6 |
| loop bandwidth at code 128 (MHz) | tt | 14.9 | 14.4 |
| | ss_cold | 13.2 | 12.7 |
| | ff_hot | 15.5 | 14.7 |
| settle_error_lsb, one LSB at mid-code, 50 ns | tt | 0.0004 | 0.003 |
| | ff_hot | 0.004 | 0.017 |
| settle_error_lsb at nbias 8 uA | tt | 0.023 | 0.016 |
| | ff_hot | 0.028 | 0.043 |
| retrace_ns | tt | 168 | 167 |
| | ff_hot | 179 | 181 |
| noise_mv at far, 1 kHz to 1 GHz | tt | 0.108 | 0.109 |
| | ff_hot | 0.120 | 0.121 |
| gain at 0.96 V, buffer bench (dB) | tt | 89.2 | 90.8 |
| | ff_hot | 89.7 | 91.3 |
| buffer supply (uA) | tt | 180.6 | 177.7 |

Run folders build/runs/stab_buffer_d_{tt,ss_cold,ff_hot} and buffer_d_{tt,ff_hot}, with the present buffer's from the table above. stab_buffer ran from the copy on the whole circuit with the schematic array, as before. The phase margins do not move, and the loop bandwidth at mid-code falls by about 0.5 MHz to 0.8 MHz, as the NMOS pair's share of the input transconductance falls. The settling errors stay below 0.05 LSB against 0.5 LSB, and the buffer bench was not run at ss_cold.

## Status

Attempt d, the NMOS tail at a quarter with the 4/1 pair kept, meets 0.235 mV at every sample and corner that was run, at most 0.170 mV (ff_hot, sample 3) over 8 samples at each of tt, ss_cold and ff_hot and 8 more at tt. It keeps the complementary input that the specification names, leaves the phase margins as they are, keeps the settling errors and the noise far inside their limits, and saves about 3 uA. The margin is not large. The rms is near 0.09 mV at each corner and on both draws at tt, so the budget is about 2.7 times the rms, and a larger draw would be needed before any yield is claimed. Attempt d2 (the quarter tail with the 16/4 pair) was not run, because d met the budget at every sample.

Attempt c, the NMOS pair removed, met it with more margin (at most 0.096 mV), but it changes the specified architecture. Attempts a and b miss at sample 3 at all three corners. These are block bench results on copies of the cell, and cells/ramp_buffer.spice is unchanged.

One whole-circuit run of attempt c was made, the static sweep at tt without mismatch on the schematic array (`signoff sim signoff/loud.toml static --corner tt --samples 0 --schematic -j 1` from build/scratch/c, run folder build/runs/static_c_tt, 17.7 CPU-minutes). It gave 0.014 LSB of INL, 0.004 LSB of DNL, a span of 599.7 mV and an offset change of 0.015 mV, against 0.013 mV for the present buffer without mismatch. No whole-circuit static run of attempt d was made.

Before attempt d can land, the whole circuit must be run again with it, because every figure of the datasheet comes from the present buffer:

- static at tt, ss_cold and ff_hot, and at tt with the 8 mismatch samples (inl, dnl, span, span_mismatch and the static sweep's offset_change_mv);
- ramp at every corner (settling, step error and power);
- stab_buffer with the drawn array at every corner;
- noise at every corner, and trim with its samples, since the offset moves the start.

## Landed

Attempt d is in cells/ramp_buffer.spice (xntail at w=2 l=2 nf=1) from commit a5dcc03. In the CI run of that commit (`.ci/run` on a clean clone, 2026-12-24 from 06:03 UTC) the static bench's offset_change_mv was at most 0.220 mV over the eight mismatch samples at tt (sample 7, which read 0.550 mV with the old tail), and 0.013 mV to 0.031 mV at the three corners without mismatch. The worst INL over the samples fell from 0.180 LSB to 0.165 LSB. Every other row of the whole circuit was judged on the new tail in the same run.

