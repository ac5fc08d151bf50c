# Gain trim: the steering switch and the .dc steps of gtrim

## Design

vtoi keeps 14 reference unit cells and a gain_trim block (cells/gain_trim.spice, written by scripts/gen_gain_trim.py). Two unit sources (4.1/8.2 on vtoi's local vbp) feed a divider of 64 identical pfet_01v8 1/20 with their gates on vss and one well on the common node split, so each device carries 1/32 of a unit. 17 devices drain into rbias, groups of 1, 2, 4, 8 and 16 are steered into rbias or to vss by gtrim0 to gtrim4, and 16 drain to vss. The divider's gates take no bias line, so miller_amp's load grows by one unit gate only. At tt split sits at 1.12 V, so a divider device keeps about 0.5 V against its 0.17 V of Vdsat into rbias and the sources keep about 0.7 V.

A steering pair of one group has an NMOS to rbias and a PMOS to vss, both gates on the pin. The pin is static, so no break-before-make driver is needed.

## Seen

The first cut copied unit_cell's steering pair and two-inverter driver. A .dc sweep of gtrim over its 32 codes, vtoi alone at tt in Gray order, then fell into gmin stepping at 23 of its points, and the whole circuit at 22 of 64 points at tt, 21 at ss_cold and 25 at ff_hot in binary order (770 s of CPU at tt). The levels were right: range 3.23 % either side at the three corners, steps 0.196 % to 0.222 %.

## Cause

Batch decks of vtoi alone (gain sweep in Gray order, tt) and of the whole circuit (codes 0, gain 0 to 15), each run once on 2026-12-25:

| Switch | vtoi alone | whole circuit |
|---|---|---|
| PMOS pair and inverter driver (first cut) | 27 | |
| PMOS pair, gates from ideal sources | 2 | |
| NMOS to rbias and PMOS to vss, gates on the pin (kept) | 2 | 4 |
| NMOS on the pin, ideal resistive dump | 2 | 2 |
| ideal resistive out, PMOS dump on the pin | | 3 |
| NMOS pair, the dump's gate from an inverter (hvt, standard or resistor pull-up) | 16, 12, 10 | 4, 5 |
| NMOS pair, the dump's gate from an ideal complement | 2 | |
| PMOS dump 0.42/8 to 0.42/20 per unit of current | 2 | 3 at 1/8, 2 at 1/12 |

The counts include the operating point and the first point. Any gate that follows the pin through a transistor stage lags it by Newton iterations, so the group's forced current sees both switches off in some iterate and its node runs away. With both gates on the pin the whole circuit still fails at some steps, where the PMOS dump carries the group's current in weak inversion. A longer dump (1/12 per unit) passed half a sweep but left 9 to 11 points over the full sweeps at codes 0 and 255 at the three corners, and raises the group node to 0.88 V, so the short one is kept.

Also tried on the whole circuit: itl2 = 500 (4 points in the first 13), gmin = 1e-10 and 1e-11 (4 and 4 of 16), and moving the changing pin in 0.1 V steps (no point in gmin stepping, 18 points a step), 0.3 V, 0.6 V and 0.9 V steps (one or two) and uneven steps around the NMOS's turn-on (one).

## Fix

The gain register of the gain and trim benches moves the one pin that changes between two codes in eighth steps, so a sweep takes 8 points a code and reads the levels at whole codes, which agree with whole-step sweeps within 0.04 uV. Runs of the gain bench on 2026-12-25 (tt, ss_cold, ff_hot, no mismatch):

| Register | Points in gmin stepping, tt / ss_cold / ff_hot | CPU-minutes, tt / ss_cold / ff_hot |
|---|---|---|
| whole steps | 20 / 21 / 15 | 5.49 / 6.22 / 5.41 |
| quarter steps | 4 / 5 / 4 | 1.84 / 2.32 / 1.60 |
| eighth steps (kept) | 4 / 2 / 3 | 1.71 / 1.23 / 1.48 |

With two sweeps, one at code 0 and one at code 255, each sweep's operating point and, at tt, the point after it fell into gmin stepping, four points against the row's four. In the clean-clone CI run of commit 10ba68d (of an earlier cut of the gain trim, not in this history) the gain bench then gave 3 to 5 in its 15 runs (5 at tt sample 1: 2 at code 0, 3 at code 255), and the trim bench's gain sweeps 3 to 5 as well.

So both levels now come from one sweep of a phase source: the register up over its 32 codes in eighth steps at code 0, the code raised to 255, and the register back down at code 255. How the code rises decides the count; `signoff sim signoff/loud.toml gain --corner tt,ss_cold,ff_hot` on the work tree of 10ba68d, 2026-12-25, five samples a corner:

| Code from 0 to 255 | Points in gmin stepping, nominal tt / ss_cold / ff_hot | Worst of the 15 samples |
|---|---|---|
| nested .dc, vselect stepped from 0 to 1 as the outer source | aborted: too many analog/event-driven alternations | |
| all 255 units ramped together in 16 points | 3 / 2 / 3 | 5, four tt samples |
| two codes a point (128 points) | 10 / 1 / 2 | 8, ss_cold sample 2 |
| one code a point, as the static sweep (256 points, kept) | 2 / 1 / 2 | 3, tt sample 1 |

At tt the two-codes run failed at seven points in a row, codes 48 to 62, where one code a point converges. The kept sweep holds 753 points and took 1.88 to 2.14 CPU-minutes at the three nominal corners, against 1.23 to 1.71 for the two sweeps (the table above), and 1.75 to 2.56 over its 18 runs; range and steps agree with them to every printed digit.
