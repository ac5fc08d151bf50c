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
