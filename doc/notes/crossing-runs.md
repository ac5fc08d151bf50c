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

Run on 2026-12-23 before miller_amp was resized, with `signoff sim benches/blocks.toml BENCH --corner ff_hot --at vdd=1.71 --samples 0`.

| Bench | Figure | ff, 85 C, 1.71 V |
|---|---|---|
| cell | unit current | 1.256 uA |
| cell | source and cascode margin, output at 0.94 V | 154 mV |
| cell | output resistance | 0.95 Gohm |
| amp | phase margin of miller_amp | 92 deg |
| vtoi | reference error | -0.012 % |
| vtoi | array cascode margin, out_dac at 0.939 V | 45 mV |
| buffer | offset change, 0.3 V to 0.9 V | 0.010 mV |
| buffer | open-loop gain at 0.28 V, 0.6 V, 0.96 V | 83.0, 90.6, 86.7 dB |
| buffer | settling error 60 ns after a step, far end | 0.0055 LSB |
| buffer | retrace | 183 ns |

Every block still works there. The array's cascode keeps 45 mV of margin at the top code with trim 31, and the unit's output resistance is 0.95 Gohm against the 1 Gohm assumed in the INL budget, which moves its 0.03 LSB share by a few per cent.

## Passives against transistors

The four corners were run on 2026-12-23 from 17:05 UTC with `signoff sim benches/blocks.toml cell amp vtoi dac buffer --corner ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot --samples 0 -j 1`, after miller_amp was resized. That run left the buffer bench and the dac bench at three corners unfinished, and both benches were run again on their own as described below. The figures of the first run, with the dac spans of the later runs:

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
| dac | span on the bench's fixed bias (mV) | 501.2 | 524.5 | 679.6 | 710.8 |

The buffer bench was run again on its own at the four corners on 2026-12-23 at 17:41 UTC with `signoff sim benches/blocks.toml buffer -j 3 --corner ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot --samples 0` (34 s of wall time).

| Buffer figure | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|
| offset change, 0.3 V to 0.9 V (mV) | 0.017 | 0.016 | 0.013 | 0.010 |
| open-loop gain at 0.28 V, 0.6 V, 0.96 V (dB) | 88.6, 90.6, 87.6 | 82.8, 90.4, 86.9 | 88.9, 91.0, 88.7 | 83.0, 90.6, 86.7 |
| settling error 60 ns after a step, far end (LSB) | 0.011 | 0.015 | 0.0001 | 0.0055 |
| retrace (ns) | 169 | 168 | 173 | 183 |
| supply current (uA) | 177 | 182 | 178 | 183 |

The dac bench was run again one corner at a time on 2026-12-23 at commit 753cfd8, with `signoff sim benches/blocks.toml dac --corner CORNER --samples 0 --out build/cross_CORNER`. The ss_rclow_hot and ff_rchigh_cold runs started together at 21:46 UTC, ff_rchigh_hot at 21:58 UTC, and ss_rclow_cold was repeated at 22:10 UTC for its sweep. A run at tt at 21:40 UTC is the reference. Every run finished without an error. The INL is read from the sweep that the bench writes, against a line through codes 0 and 255. The times are those of the whole command, and the two runs that started together shared the machine with each other.

| Figure | tt | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|
| code 0 (mV) | 301.23 | 251.57 | 263.28 | 341.21 | 357.10 |
| code 255 (mV) | 901.29 | 752.73 | 787.75 | 1020.8 | 1067.9 |
| span (mV) | 600.06 | 501.16 | 524.47 | 679.62 | 710.84 |
| INL, worst code (LSB) | 0.006 | 0.003 | 0.007 | 0.025 | 0.130 at code 199 |
| dynamic gmin steppings in the log | 80 | 101 | 71 | 256 | 34 |
| wall time (min:s) | 4:48 | 7:19 | 6:04 | 13:00 | 3:21 |
| CPU time (s) | 289 | 436 | 365 | 782 | 202 |

The first command left no log of its dac runs, so why they did not finish was not seen. Run alone, the sweep falls back to dynamic gmin stepping at many codes, as the note on the static code sweep describes for the DAC without rshunt. At ff_rchigh_cold the log holds one gmin stepping for each of the 256 points, so that corner takes 13 minutes, about 2.7 times the CPU of tt. No log holds a singular matrix, a time-step or an error message, and the deck was not changed.

The dac bench biases the array from fixed sources, without vtoi's loop, so its span follows the sheet resistance and is no sign of a fault; it has not been compared with the whole circuit at these corners. With high resistance the output reaches 1.07 V at code 255, above the 0.94 V that out_dac reaches in the vtoi bench at the top code, and the codes above 0.94 V compress. Up to 0.94 V (code 209 at ff_rchigh_hot) the INL of that sweep is 0.017 LSB. The array's cascode keeps 70 mV of margin at 0.94 V in the vtoi bench at ff_rchigh_hot, so the array still works there. Every block still works at the four corners. The unit's output resistance is under the 1 Gohm of the INL budget at 85 C (0.89 Gohm with ss transistors).

## Static sweep at ff_hot under mismatch

`signoff sim signoff/loud.toml static --corner ff_hot --samples 8 -j 1` ran on 2026-12-23 from 15:34 to 16:32 UTC, at commit 11a2f04, before miller_amp was resized. Its spans therefore show the first amplifier's offset. The buffer, whose input pairs this run is for, is the same as now. It took 113 CPU-minutes for nine staircases (the corner without mismatch and eight samples), 10.3 to 14.6 minutes each.

| Sample | Span (mV) | Start (mV) | INL (LSB) | At code | DNL (LSB) | Offset change (mV) | CPU (min) |
|---|---|---|---|---|---|---|---|
| none | 599.91 | 301.28 | 0.0121 | 128 | 0.0028 | 0.007 | 13.1 |
| 1 | 592.97 | 296.53 | 0.1150 | 98 | 0.0184 | 0.361 | 13.0 |
| 2 | 603.00 | 303.76 | 0.0875 | 194 | 0.0217 | 0.231 | 14.6 |
| 3 | 599.94 | 301.40 | 0.0949 | 97 | 0.0169 | 0.204 | 14.3 |
| 4 | 603.12 | 305.99 | 0.1371 | 78 | 0.0214 | 0.432 | 12.0 |
| 5 | 598.46 | 302.35 | 0.0534 | 228 | 0.0206 | 0.012 | 11.5 |
| 6 | 599.36 | 300.66 | 0.1054 | 80 | 0.0165 | 0.149 | 10.3 |
| 7 | 603.79 | 302.87 | 0.1053 | 135 | 0.0157 | 0.231 | 12.4 |
| 8 | 612.12 | 306.48 | 0.0942 | 208 | 0.0166 | 0.053 | 11.8 |

Every INL, DNL and span is inside its limit. The offset change reaches 0.43 mV (0.18 LSB) in sample 4, the same figure as the worst sample of the CI run at tt, above the 0.10 LSB that the INL budget gives the buffer; its source is described in the note on the buffer's offset change across the range.
