# Static code sweep: gmin stepping at every code

## Symptom

The first static bench, a .dc sweep of the 256 codes on the whole analog circuit, fell into dynamic gmin stepping at almost every code, and eleven codes took 13 minutes at tt. The array bench's .dc did the same on the drawn array: in a clean-clone CI run of 5e93948 its ss_cold run passed its 30-minute time-out with 31 of 33 points done, every one in gmin stepping. Raising itl1 and itl2, loosening abstol or vntol and ramping each unit input over a fraction of a code did not help, so the static levels were taken from a transient staircase (each code held 300 ns, two staircases of 128 codes) for the specification's first rows and the drawn array.

## Cause

The decks run the kit in ngspice's HSPICE-compatible mode (ngbehavior=hsa). In that mode ngspice's .dc sweep solves every point afresh from the junction initial guess instead of by Newton from the point before, so a circuit whose operating point needs gmin stepping needs it at every point. A deck that holds an event-driven instance takes the mixed-signal branch of the sweep, which tries Newton from the point before first.

## Fix

Every .dc deck of the project holds one adc_bridge from vdd to a digital node that nothing reads (KEEP_NEWTON in loud.decks), and keeps the kit's mode and options (klu, rshunt=1e12, reltol=1e-4). The static, ramp and model benches take their levels from one .dc sweep of the code drive over the 256 codes, and the trim bench's trials and the array bench are .dc sweeps too. Each .dc bench prints gmin_points, the points of its sweep that fell into gmin stepping, and rows of the project's own hold it at 4 or fewer.

With `signoff sim signoff/loud.toml static --corner tt --samples 0` on the work tree of 2026-12-24 (after `make lock`, before miller_amp was resized), the sweep took 2.0 CPU-minutes, 7,062 iterations, with 3 points in gmin stepping. Against the staircase of the CI run of a5dcc03 at tt:

| Figure | Staircase | .dc sweep |
|---|---|---|
| INL (LSB) | 0.0182 | 0.0075, at code 147 |
| DNL (LSB) | 0.0087, at code 127 | 0.0002 |
| Span (mV) | 599.75 | 599.76 |
| Start (mV) | 301.11 | 301.11 |
| CPU (min) | 21.1 | 2.0 |

The staircase's DNL sat at code 127, where its second staircase began from a fresh operating point, and its INL carried the tail that vbp_array's 100 kohm filter leaves after 300 ns holds. The .dc levels agree with a separate `.op` at each code to the printed digit (`python3 scripts/op_levels.py` on that run's folder, codes 0, 127, 128 and 255, 35 s to 45 s of CPU each):

| Code | .dc, far end (V) | .op, far end (V) | Difference (LSB) |
|---|---|---|---|
| 0 | 0.3011061 | 0.3011061 | 0.00000 |
| 127 | 0.5998254 | 0.5998254 | 0.00000 |
| 128 | 0.6021774 | 0.6021774 | 0.00000 |
| 255 | 0.9008624 | 0.9008624 | 0.00000 |

## The first points

The operating point at the first code always needs gmin stepping, and at tt and ff_hot the next two points do too; later points converge by Newton. Runs of five points on the same tt header and extracted netlist, outside the project, showed:

- The three points fall at the start of any sweep (codes 0 to 2, 2 to 4, 100 to 102, and steps of a quarter code alike), so they follow the fresh solution, not a code.
- vtoi alone, nothing in it swept, repeats them, and so does the Sparse solver in place of KLU. They vanish with one or two reference units in place of fifteen, or without the pull-down xn1 of each unit's driver, and with xn1 at l = 0.18 um in place of 0.15 um only the operating point is left.
- With xn1 at 0.18 um in every unit (the drawn array's too, edited into the extracted netlist), any two of vtoi, the array and the buffer, with an ideal bias or current in place of the third, needed the operating point alone, but the three together still needed three points. In the whole circuit at 0.15 um, itl2 = 150 or 500, the default reltol, abstol = 1e-10 and a deck without rshunt left the three points as they were, and so did itl2 = 300 at 0.18 um.

The cause in the whole circuit was not isolated, so the circuit keeps its 0.15 um pull-downs, which the drawn array also has, and the rows allow 4 points.
