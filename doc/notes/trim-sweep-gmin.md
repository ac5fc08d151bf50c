# Trim sweep: gmin stepping at the trim pins' steps

## Symptom

The trim bench takes every trial of the start trim from one .dc sweep of the trim register over its 32 codes at code 0, with the event-driven instance that makes each point start from the one before. At tt that sweep still solved 8 of its 32 points through gmin stepping, against 3 in the static bench's sweep of 256 codes, so the row trim_gmin (at most 4) is not met. The temperature sweep of the drift, 18 points at the trimmed code, needed 3.

## Cause

Two of the points at the start of every sweep come from the integration order (the note "Static code sweep: gmin stepping at every code"). The others fall at steps where a trim pin moves, and they come from ramp_buffer near the bottom of its range. Batch decks of the search sweep, at tt unless named and run on copies of the bench's deck with the default maxord, showed:

| Deck | Points in gmin stepping | Iterations |
|---|---|---|
| as the bench, code 0 | 8 | 10,192 |
| ramp units 0 to 127 on (code 128) | 3 | 4,101 |
| code 0, ramp_buffer replaced by an ideal unity-gain source | 3 | 2,240 |
| code 0, ramp_buffer without its NMOS pair and tail | 8 | 9,070 |
| code 0, ramp_buffer's pref and vcp held by ideal sources at their operating point | 8 | 8,980 |
| code 0, ramp_buffer's PMOS cascodes xcpa and xcpb shorted | 8 | 8,061 |
| code 0, ramp_buffer's NMOS cascodes xcna and xcnb and their gain boost removed, the fold nodes on mirror and out | 3 | 2,286 |
| code 0, the fold nodes lowered from 0.137 V to 0.101 V (xnfoot 4.2 um wide) | 7, and 1 in a separate .op before it | 9,229 with that .op |
| code 0, the fold nodes lowered to 0.081 V (xnfoot 5.6 um wide) | 5, and 1 in a separate .op before it | 6,906 with that .op |
| ss_cold, as the bench | 11 | 13,668 |
| ss_cold, ramp_buffer without its gain boost (gatea and gateb held at 0.75 V) | 11 | 9,602 |
| ss_cold, ramp_buffer without its clamps | 11 | 13,130 |

So the trim units converge from step to step where the buffer sits higher in its range, and the failures follow the gain-boosted NMOS cascodes: without them the sweep needs only the first points, and each step of the fold nodes away from the output removes points. At code 0 at tt the buffer's output holds 0.301 V and its fold nodes 0.137 V, so the output cascode xcnb has 0.164 V across it and the folding sinks 0.137 V, both near the edge of saturation by design (the note "ramp_buffer gain at the bottom of the range"). Lowering the fold nodes starves the sinks instead, so it is no fix. With maxord = 1 and each code held for three points the moves into steps 8, 16 and 28 still failed, so the prediction from the point before is not the cause either.

## Attempts

Each attempt ran the trim deck of the tt corner (header and extracted netlist of `signoff sim signoff/loud.toml trim --corner tt --samples 0` on 2026-12-24) as one batch .dc of the trim codes, or the bench itself, and counted the points in gmin stepping.

| Attempt | Points | Points in gmin stepping | Iterations |
|---|---|---|---|
| binary order, whole codes (bench, stopped in its first sweep) | 32 | at least 8 when stopped | |
| binary order, each pin moved over four quarter-code points (bench, stopped) | 125 | at least 10 when stopped | |
| Gray order, one pin a step, whole steps (batch; itl2 = 200 the same 8 in 20,415) | 32 | 8: steps 0, 1, 2, 7, 16 and three more | 12,427 |
| Gray order, the moving pin over four quarter steps (batch) | 125 | 10 | 14,682 |
| Gray order, whole steps, the bench at tt | 32 + 18 | 8 in the search sweep, 3 in the drift sweep | 13,293 |
| maxord = 1 (batch, search and drift) | 32 + 18 | 7 and 2 | 11,212 |
| maxord = 1, each code held for three points (batch) | 96 | 6 | 8,720 |
| maxord = 1, each step a ramp of 10 points (bench at tt / ss_cold / ff_hot) | 311 + 18 | 4 / 18 / 18 in the search sweep | 9,101 / 24,613 / 20,652 |

The bench keeps the Gray order with whole steps and maxord = 1 from the static sweep. `signoff sim signoff/loud.toml trim --corner tt --samples 0` on the work tree of 2026-12-24 gave 7 points in the search sweep, 2 in the drift sweep, 10,856 iterations and 2.16 CPU-minutes. The ramped steps met the row at tt only, so they were not kept. The row trim_gmin stays on the pending list with its figure until ramp_buffer's output stage is reworked for the bottom of its range, with its input stage (design review, finding 32).

## Attempts of 2026-12-25

Batch decks of the tt, ss_cold and ff_hot trim decks (27 C), rebuilt from the extracted array and the cells of commit 0cec819 with maxord = 1, each run once:

| Deck | Points in gmin stepping, of the op and the sweep |
|---|---|
| Gray order as the bench, tt / ss_cold | 8 / 11 |
| sinks, their mirror, the NMOS tail and the boost sinks twice as wide (sink Vdsat 0.101 V to 0.078 V), tt / ss_cold | 8 / 11 |
| that and the NMOS cascodes twice as wide, tt / ss_cold (the cascodes alone: 8 at tt) | 8 / 11 |
| ramp code 0 to 31 and back, one unit a step, trim held, tt / ss_cold | 2 / 1 up, 2 / 1 down |
| ramp code 0, 1, 3, 7, 15, 31 and back (jumps of 8 and 16 units), tt | 3 up, 4 down |
| trim pins on one by one (jumps of 1 to 16 units) and off again, tt | 4 up, 4 down |
| the same with the NMOS cascodes and boost removed / boost held at 0.75 V / clamps removed / NMOS pair removed, tt | 2 / 4 / 4 / 4 |
| the bench with the trim register in eighth steps, the moving pin ramped as the gain register's (work tree of 0bc78fb, an earlier cut of the gain trim not in this history), ss_cold sample 3 / samples 1 and 2, stopped | 16 in the search sweep, 31,359 iterations, 6.04 CPU-minutes / 30 and 26 in all sweeps so far |

So the margin of the sinks and cascodes is not the cause: the failing points do not move when either is doubled. The sweep fails where many units switch in one point, whatever the net change (binary order, one unit net a step, needed gmin stepping at 6 more of its first 22 points at tt, past the first two, before it was stopped), and converges for single-unit steps in both directions. It fails only with the NMOS cascodes in the buffer, with or without their boost. ramp_buffer alone in unity gain took input jumps of 75 mV without gmin stepping but not jumps of 1.2 V, which the boost made fail. The likely path, not shown by a trace of the iterations: a point where many units switch gives Newton a first iterate far from the solution, and with 0.16 V across the output cascode the output swings below the fold node, into a region from which Newton does not return within its 50 iterations (200 did not help either, above). No circuit change is made for the simulator's path alone; the row stays pending until the buffer's output stage is reworked with its input stage (issue of the 20 MHz step). Eighth steps of the trim pins, which took the gain sweeps from a third of their codes down to the operating point, made the search sweep worse (16 points at ss_cold sample 3 against 11 in whole steps), so the trim register keeps whole steps.
