# Runs at the crossings of the operating ranges

Each block's shortest bench runs once, outside CI, at the crossings of the specification's ranges. Slow and cold with low supply is the ss_cold corner itself, which every row runs. The other crossings are corners of benches/blocks.toml, the block benches' own configuration, so that no locked file changes.

| Corner | Transistors | Supply (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ff_hot at 1.71 V | ff | 1.71 | 85 | low |
| ss_rclow_cold | ss | 1.71 | 0 | low |
| ss_rclow_hot | ss | 1.71 | 85 | low |
| ff_rchigh_cold | ff | 1.71 | 0 | high |
| ff_rchigh_hot | ff | 1.71 | 85 | high |

## Fast and hot at low supply

`signoff sim benches/blocks.toml BENCH --corner ff_hot --at vdd=1.71 --samples 0`, run on 2026-12-23 before miller_amp was resized, gave a unit current of 1.256 uA, 154 mV of source and cascode margin with the output at 0.94 V, 0.95 Gohm of output resistance, 92 degrees of phase margin for miller_amp, -0.012 % of reference error and 45 mV of array cascode margin with out_dac at 0.939 V (top code, trim 31). The buffer's offset change from 0.3 V to 0.9 V was 0.010 mV, its open-loop gain 83.0, 90.6 and 86.7 dB at 0.28 V, 0.6 V and 0.96 V, its settling error 60 ns after a step 0.0055 LSB at the far end, and its retrace 183 ns. Every block still works there. The unit's 0.95 Gohm against the 1 Gohm assumed in the INL budget moves its 0.03 LSB share by a few per cent.

## Passives against transistors

The four corners were run on 2026-12-23 from 17:05 UTC with `signoff sim benches/blocks.toml cell amp vtoi dac buffer --corner ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot --samples 0 -j 1`, after miller_amp was resized. That run left the buffer bench and the dac bench at three corners unfinished and left no log of its dac runs, so why they did not finish was not seen.

| Bench | Figure | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|
| amp | phase margin (deg) | 88.6 | 86.0 | 94.9 | 95.1 |
| amp | gain (dB) | 87.4 | 90.1 | 90.0 | 91.6 |
| cell | unit current on the bench's fixed bias (uA) | 0.419 | 1.067 | 0.539 | 1.256 |
| cell | source and cascode margin (mV) | 174.6 | 147.1 | 186.4 | 153.8 |
| cell | output resistance (Gohm) | 1.62 | 0.89 | 1.76 | 0.95 |
| vtoi | reference error (%) | -0.081 | -0.038 | -0.058 | -0.026 |
| vtoi | reference source margin (mV) | 132.9 | 116.4 | 291.6 | 278.5 |
| vtoi | array cascode margin, top code (mV) | 186.4 | 150.4 | 110.2 | 70.3 |

The buffer bench was run again on its own on 2026-12-23 at 17:41 UTC (`signoff sim benches/blocks.toml buffer -j 3 --corner ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot --samples 0`). In the order of the table it gave an offset change from 0.3 V to 0.9 V of 0.017, 0.016, 0.013 and 0.010 mV, a settling error 60 ns after a step of 0.011, 0.015, 0.0001 and 0.0055 LSB, a retrace of 169, 168, 173 and 183 ns, a supply current of 177 to 183 uA, and an open-loop gain of at least 82.8 dB at 0.28 V (ss_rclow_hot), 90.4 dB at 0.6 V and 86.7 dB at 0.96 V.

The dac bench was run again one corner at a time on 2026-12-23 at commit 753cfd8, with `signoff sim benches/blocks.toml dac --corner CORNER --samples 0 --out build/cross_CORNER`, started between 21:40 and 22:10 UTC, with tt as the reference. The INL is read from the bench's sweep against a line through codes 0 and 255, and the CPU times are those of the whole command.

| Figure | tt | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|
| code 0 (mV) | 301.23 | 251.57 | 263.28 | 341.21 | 357.10 |
| code 255 (mV) | 901.29 | 752.73 | 787.75 | 1020.8 | 1067.9 |
| span (mV) | 600.06 | 501.16 | 524.47 | 679.62 | 710.84 |
| INL, worst code (LSB) | 0.006 | 0.003 | 0.007 | 0.025 | 0.130 at code 199 |
| dynamic gmin steppings in the log | 80 | 101 | 71 | 256 | 34 |
| CPU time (s) | 289 | 436 | 365 | 782 | 202 |

Run alone, every corner finished. The sweep falls back to dynamic gmin stepping at many codes, as the note on the static code sweep describes for the DAC without rshunt, and at ff_rchigh_cold at every point, so that corner takes about 2.7 times the CPU of tt. No log holds a singular matrix, a time-step or an error message, and the deck was not changed.

The dac bench biases the array from fixed sources, without vtoi's loop, so its span follows the sheet resistance and is no sign of a fault. With high resistance the output reaches 1.07 V at code 255, above the 0.94 V that out_dac reaches in the vtoi bench at the top code, and the codes above 0.94 V compress. Up to 0.94 V (code 209 at ff_rchigh_hot) the INL of that sweep is 0.017 LSB, and the array's cascode keeps 70 mV of margin at 0.94 V in the vtoi bench there. Every block still works at the four corners. The unit's output resistance is under the 1 Gohm of the INL budget at 85 C (0.89 Gohm with ss transistors).

## Static sweep at ff_hot under mismatch

`signoff sim signoff/loud.toml static --corner ff_hot --samples 8 -j 1` ran on 2026-12-23 from 15:34 to 16:32 UTC at commit 11a2f04, before miller_amp was resized, so its spans show the first amplifier's offset. It took 113 CPU-minutes for nine staircases. Without mismatch it gave a span of 599.91 mV, an INL of 0.0121 LSB and a DNL of 0.0028 LSB. Over the eight samples the span ran from 592.97 mV to 612.12 mV, the INL reached 0.1371 LSB (sample 4, code 78) and the DNL 0.0217 LSB, all inside their limits. The offset change reached 0.43 mV (0.18 LSB) in sample 4, the same figure as the worst sample of the CI run at tt, above the 0.10 LSB that the INL budget gives the buffer. Its source is in the note on the buffer's offset change across the range.
