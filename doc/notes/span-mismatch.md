# Span under mismatch

## Cause

The span is vref times the ratio of 15 reference units to 17 load segments, so every error of the voltage that miller_amp forces across the reference segment reaches the span in full. With its first input pair, a low-Vt 8/1 pair, the amplifier's offset had a sigma of 6.4 mV at tt (1.06 % of 0.6 V, vtoi block bench over 40 mismatch samples), and the span of the eight mismatch samples of the static sweep ran from 592.7 mV to 612.2 mV. The 15 reference units add about 0.19 % and the segments' ratio about 0.17 %.

The kit's threshold mismatch is 10.9 mV um for pfet_01v8_lvt, 5.9 mV um for pfet_01v8 and 3.4 mV um for nfet_01v8, divided by the square root of the gate area. The 8/1 pair alone gives 5.4 mV. The 2/2 load mirror added about 3.4 mV referred to the input, because at 2.5 uA it runs near weak inversion and its gm is close to that of the pair.

## Attempts

Every candidate was run at tt on the vtoi block bench under mismatch and on stab_vtoi, the loop gain of the whole circuit. The sizes kept are a pfet_01v8 24/3 pair for xinp and xinn (1.0 mV of pair offset with 72 um2 of gate on rbias) and an nfet_01v8 8/8 load for xload and xload_diode (the output stage's density, 16 times the area, about 0.8 mV), with xdrive_a and xdrive_b left at 2/2.

The 24/3 pair left the tail in triode at ss_cold and was later replaced by a low-Vt 40/4 pair (the note "miller_amp's tail at ss_cold").

| Pair | Load, drive | Offset sigma, % of vref (samples) | stab_vtoi phase margin, tt / ss_cold / ff_hot (deg) |
|---|---|---|---|
| lvt 8/1 | 2/2, 2/2 | 1.06 (40) | 80.5 at tt, 79.3 at ss_cold the worst, in the CI run |
| lvt 32/4 | 4/8, 4/8 | 0.27 (30) | not run |
| lvt 64/4 | 4/16, 4/16 | 0.18 (30) | not run, block bench amp 59 at tt |
| lvt 64/4 | 8/4, 8/4 | not run | -8.1 / -10.5 / 12.3 |
| lvt 64/4 | 2/2, 2/2 | not run | 47.7 / 46.9 / 56.2 |
| lvt 32/4 | 8/8, 2/2 | not run | 58.1 at tt |
| standard 24/3 | 8/8, 2/2 | 0.195 % span sigma over the 8 static samples | 66.4 / 92.0 / 60.6 |

The low-Vt 64/4 pair put about 0.7 pF of gate on rbias, where 26.7 kohm of reference segment and the reference cascodes already make a pole a few megahertz above the crossover. That pole moved onto the crossover, and the loop oscillated: startup at tt settled with 0.21 % of loop error and took 9 minutes of CPU instead of one. The amplifier's own open-loop bench (amp) does not see this pole, and showed 105 degrees for the same sizes. The standard-Vt pair matches twice as well for its area, so the same offset needs about a third of the gate. Its higher threshold costs headroom at ss, 0 C and 1.71 V, where the loop error of startup grew from 0.0125 % to 0.072 % and the loop's crossover fell from near 4 MHz to 1.25 MHz.

## Results

| Figure | Before | After |
|---|---|---|
| offset sigma at tt, vtoi block bench | 6.4 mV, 1.06 % (40 samples) | 0.82 mV, 0.136 % (40 samples) |
| span, 8 mismatch samples at tt | 592.7 mV to 612.2 mV | 597.53 mV to 601.32 mV, sigma 1.17 mV (0.195 %) |
| stab_vtoi phase margin, tt / ss_cold / ff_hot | 80.5 / 79.3 / at least 79.3 deg | 66.4 / 92.0 / 60.6 deg |
| stab_vtoi gain margin, tt / ss_cold / ff_hot | | 8.9 / 13.2 / 9.4 dB |
| startup loop error, tt / ss_cold / ff_hot | 0.0085 / 0.0125 / at most 0.0125 % | not run / 0.072 / 0.018 % |

The runs were made on 2026-12-23 with `signoff sim signoff/loud.toml stab_vtoi startup --corner ss_cold,ff_hot`, stab_vtoi at tt on the same sizes, and `signoff sim signoff/loud.toml static --corner tt --samples 8`. The phase margin is 14 to 20 degrees below that of the first pair at tt and ff_hot, and still 15 degrees above the limit.

## Static sweep at tt under mismatch

`signoff sim signoff/loud.toml static --corner tt --samples 8 -j 2` ran from 16:32 to 17:05 UTC (117 CPU-minutes, nine staircases of 11.1 to 14.8 minutes), and every row is met, span_mismatch included. Without mismatch it gave a span of 599.73 mV, a start of 301.11 mV, an INL of 0.0177 LSB and a DNL of 0.0037 LSB. Over the eight samples the span ran from 597.53 mV (sample 3) to 601.32 mV (sample 2), the start from 298.49 mV to 302.90 mV, the INL reached 0.1524 LSB (sample 6, code 164) and the DNL 0.0242 LSB. The offset change of sample 7, 0.55 mV (0.23 LSB), is the buffer's and is described in the note on the buffer's offset change across the range. The vtoi block bench ran over 40 samples with the new sizes (`signoff sim benches/blocks.toml vtoi --corner tt --samples 40`), not 100.
