# Stability benches: a leading phase read as a large margin

## Symptom

With miller_amp's compensation capacitor moved from the first stage's output to the mirror's diode node, stab_vtoi printed a phase margin of 257 degrees at tt and passed. The loop gain fell at 20 dB a decade from about 300 Hz while its phase rose from 0 to +160 degrees, and it crossed unity at 35 MHz with a phase of +77 degrees.

## Cause

Both stability decks took the margin as 180 degrees plus the continuous phase at crossover. A magnitude that falls while the phase leads is a right-half-plane pole, and the margin then lies the other way round the circle, 77 - 180 = -103 degrees. Nothing in the decks looked for a phase above 180 degrees.

## Fix

stab_vtoi and stab_buffer now take a reading above 180 degrees as the margin less 360 degrees, so such a loop prints a negative margin and misses the row. The change touches only readings above 180 degrees, and the healthy design read 80.5 and 62.5 degrees at tt just before it (`signoff sim signoff/loud.toml stab_vtoi --corner tt` and the same for stab_buffer, 2026-12-23). With the fix, the misplaced capacitor reads -102.7 degrees at tt. The misplaced capacitor is kept as a planted circuit fault against vtoi_stability.
