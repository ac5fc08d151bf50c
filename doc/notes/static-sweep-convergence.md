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

The operating point at the first code always needs gmin stepping, and at tt and ff_hot the next two points did too; later points converge by Newton. Runs of five points on the same tt header and extracted netlist showed that the three points fall at the start of any sweep (codes 0 to 2, 2 to 4, 100 to 102, and steps of a quarter code alike), that vtoi alone with nothing swept repeats them, and that the Sparse solver, itl2 of 150 to 500, the default reltol, abstol = 1e-10 and a deck without rshunt leave them as they are.

The points after the operating point follow the integration order. ngspice keeps a ring of maxord + 2 state vectors, copies the operating point's vector into the next one, and rotates the ring at every point, so for the first maxord points the newest vector has never been written. On a batch deck of the trim bench at tt with a dummy source swept and nothing else changing, the points after the operating point that fell into gmin stepping were 1 with maxord = 1, 2 with the default of 2 and 6 with gear and maxord = 6, and the next point converged by Newton each time. A warm-up sweep does not help, because ngspice allocates the vectors again for every analysis. Which device load reads the unwritten vector was not found. The unit driver's pull-down sets whether such a point converges in vtoi alone: with xn1 at l = 0.18 um in place of 0.15 um only the operating point is left there, but not in the whole circuit.

Every .dc deck now sets maxord = 1 beside its event-driven instance (KEEP_NEWTON in loud.decks). The decks run no transient, and the levels moved only within the solver's tolerance (0.0000004 LSB of INL). `signoff sim signoff/loud.toml static --corner tt --samples 0` on the work tree of 2026-12-24 (miller_amp with its 40/4 pair) gave:

| Figure | maxord = 2 | maxord = 1 |
|---|---|---|
| points in gmin stepping | 3 | 2 |
| iterations | 6,483 | 5,125 |
| sweep CPU (min) | 2.02 | 1.16 |
| INL (LSB) | 0.0074778, code 147 | 0.0074782, code 147 |
| DNL (LSB) | 0.00015635 | 0.00015635 |

The maxord = 2 column is the nominal run of `signoff sim signoff/loud.toml static --corner tt --samples 8` on the same tree, beside eight other simulations, so its CPU is only indicative. The circuit keeps its 0.15 um pull-downs, which the drawn array also has, and the rows allow 4 points.
