# Trim sweep: gmin stepping at the trim pins' steps

## Symptom

The trim bench takes every trial of the start trim from one .dc sweep of the trim register over its 32 codes at code 0, with the event-driven instance that makes each point start from the one before. At tt that sweep still solved 8 of its 32 points through gmin stepping, against 3 in the static bench's sweep of 256 codes, so the row trim_gmin (at most 4) is not met. The temperature sweep of the drift, 18 points at the trimmed code, needed 3.

## Cause

The three points at the start of every sweep are those of the note "Static code sweep: gmin stepping at every code". The others fall at steps where a trim pin moves, one unit (trim0) or sixteen (trim4) at once, while a ramp unit's line moving in the code sweep converges by Newton. The difference between the two kinds of step was not isolated.

## Attempts

Each attempt ran the trim deck of the tt corner (header and extracted netlist of `signoff sim signoff/loud.toml trim --corner tt --samples 0` on 2026-12-24) as one batch .dc of the trim codes, or the bench itself, and counted the points in gmin stepping.

| Attempt | Points | Points in gmin stepping | Iterations |
|---|---|---|---|
| binary order, whole codes (bench, stopped in its first sweep) | 32 | at least 8 when stopped | |
| binary order, each pin moved over four quarter-code points (bench, stopped) | 125 | at least 10 when stopped | |
| Gray order, one pin a step, whole steps (batch) | 32 | 8: steps 0, 1, 2, 7, 16 and three more | 12,427 |
| Gray order, itl2 = 200 (batch) | 32 | 8 | 20,415 |
| Gray order, the moving pin over four quarter steps (batch) | 125 | 10 | 14,682 |
| Gray order, whole steps, the bench at tt | 32 + 18 | 8 in the search sweep, 3 in the drift sweep | 13,293 |

The bench keeps the Gray order with whole steps, the fewest points and iterations, and takes 4.2 CPU-minutes at tt. The row trim_gmin stays on the pending list with its figure.
