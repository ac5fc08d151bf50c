# Static code sweep: gmin stepping at every code

## Symptom

The first static bench, a .dc sweep of the 256 codes on the whole analog circuit, fell into dynamic gmin stepping at almost every code. Eleven codes took 13 minutes at tt, which put a full sweep near five hours. The DAC alone with ideal bias did the same. Raising itl1 and itl2 to 500, loosening abstol or vntol, and ramping each unit input over a fraction of a code instead of stepping it did not help.

`.option rshunt=1e12` (1 Tohm from every node to ground) made the DAC alone converge from code to code, and moved its levels by 0.14 uV. With vtoi and the buffer in place the sweep still needed gmin stepping at every point: 31 points of a sweep in steps of 0.1 code took 8.5 minutes at tt. Either block alone, with the rest ideal, was enough to cause it.

## Cause

Newton's method does not reach the next code's solution from the previous one through the high-gain loops of vtoi and the buffer once a unit's driver flips, and every point falls back to gmin stepping. The cause inside those loops was not isolated.

## Fix

The static levels come from a transient staircase instead: each code is held for 300 ns, reached over a 1 ns edge, and read 10 ns before the next edge, with `reltol=1e-4` and rshunt kept for the one operating point at the start. Against .op levels at codes 0 to 5 (tt), the staircase read 2 uV to 2.6 uV low, or about 0.001 LSB. With the default reltol it read 52 uV low, and with `reltol=1e-5` within 1 uV at twice the time points. A whole sweep is about 12,700 time points, 14 to 18 CPU-minutes at tt depending on the machine's load, so the bench runs it as two staircases of 128 codes side by side, the second from an operating point at code 128. Under mismatch both start from the same draw: with the same seed, the two decks gave the same far-end level at code 128 to ten digits.

A staircase driven by a B-source in place of the PWL source, which sets no breakpoints, took half the time points but only 8 % less CPU over 20 codes, and its sparse points straddled the edges where the levels are read, so it was not used.

## Levels far from code 0

The comparison with .op was repeated once at tt, outside CI, at codes 127, 128 and 255, on 2026-12-23 after miller_amp was resized. The operating points came from a small deck of the whole circuit built with the same whole_circuit() text as the static bench (loud.decks), with the code drive held at a .param code, the same options (klu, rshunt=1e12, reltol=1e-4) and the same header and netlist as the tt staircase of that day's static run. Each .op took about 21 s of CPU.

| Code | Staircase, far end (V) | .op, far end (V) | Difference (uV) | Difference (LSB) |
|---|---|---|---|---|
| 127 | 0.5998255 | 0.5998276 | -2.1 | -0.0009 |
| 128 | 0.6021796 | 0.6021796 | 0.04 | 0.00002 |
| 255 | 0.9008330 | 0.9008637 | -30.7 | -0.013 |

Code 128 starts the second staircase from its own operating point, so it agrees exactly. Code 127, after 127 holds, agrees within the 2 uV seen near code 0. Code 255 reads 31 uV low, 0.013 LSB, after 127 holds of 300 ns (38 us). V(vbp_array) in the .op is the same at every code, so the shortfall is consistent with the slow settling of vbp_array behind its 100 kohm filter, which this comparison did not separate from the other slow nodes. It is about 3 % of the INL budget.

## On the drawn array

The same comparison was repeated at tt on 2026-12-23 with unit_array extracted with capacitance only, as signoff/loud.toml now simulates it (commit 753cfd8, after `make rtl layout`). The staircase levels came from `signoff sim signoff/loud.toml static --corner tt --samples 0 --out build/static_tt`, which took 19.3 CPU-minutes (575 s and 584 s for its two staircases) and 10.3 minutes of wall time beside other simulations. The operating points came from `python3 scripts/op_levels.py build/static_tt/spec/static/tt 127 128 255`, which writes one deck a code from whole_circuit() with that run's header and netlist, holds the code drive at the code with a DC source, and keeps the staircase's options (klu, rshunt=1e12, reltol=1e-4). Each .op took 24 s to 34 s of CPU.

| Code | Staircase, far end (V) | .op, far end (V) | Difference (uV) | Difference (LSB) |
|---|---|---|---|---|
| 127 | 0.5998462 | 0.5998276 | 18.6 | 0.0079 |
| 128 | 0.6021796 | 0.6021796 | 0.00 | 0.00000 |
| 255 | 0.9008663 | 0.9008637 | 2.6 | 0.0011 |

Both far codes agree within 0.01 LSB, as on the schematic. The .op levels are those of the schematic array to 0.1 uV, because the extraction adds only capacitance. The staircase levels are not: they read 20.7 uV higher at code 127 and 33.3 uV higher at code 255 than the schematic's, so the staircase now sits above the .op instead of below it. At the DAC output (v(xdut.out_dac)) the staircase reads 23.0 uV above the .op at code 127 and 2.8 uV below it at code 255, so the shift at code 127 lies in the DAC and not in the buffer. A high reading is what a vbp_array held low by the charge coupled in at each code's edge would give, as the ramp bench shows for a preset (the note "Ramp bench: CPU time and segments", section "On the drawn array"), but this comparison did not separate vbp_array from the other slow nodes.
