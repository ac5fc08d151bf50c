# Ramp bench: CPU time and segments

## Symptom

Before the ramp bench was fixed, a 25-step slice from reset (32 clocks, 3.2 us) was timed at ss_cold: 321 s for the logic-driven transient on a loaded machine, about 9 s a clock, so a whole run of 286 clocks would take about 43 minutes. The whole ramp at tt in one transient then took 43 minutes, and the staircase that gives the settled levels another 18 minutes, 61 CPU-minutes in all. Both are over the 25 minutes a corner at which the plan splits the ramp.

Each ngspice run of the whole circuit also holds about 1.8 GB, most of it the kit's model cards, so the machine's 23 GB takes about a dozen at once.

## Cause

Almost every time point is forced by an event: the clock source's four corners, the bridges' edges, and the unit cell's driver switching. With these, a clock costs 110 to 130 time points whatever the tolerances. Raising trtol, raising itl4, a maximum step of 20 ns and a clock made by a B-source without breakpoints were tried on a 5-step run at tt; none removed more than 7 % of the points, and the B-source clock added 20 %.

## First fix: segments

The ramp runs as four segments. The first starts from reset and judges codes 1 to 64. The others start with the count preset through the d_cosim wrapper (+preset=N), settle at that code for 1 us before the clock starts, run 8 steps, and then judge codes 65 to 128, 129 to 192 and 193 to 255. The last goes on through the retrace, the four-clock hold and 20 steps of a second ramp. The settled levels come from two staircases of 128 codes each. The six simulations run two at a time. The static bench runs its 256 codes as two such staircases in the same way, and CI runs signoff with five jobs, so that no more than ten runs of about 1.8 GB each are in memory at once.

The preset's operating point is at code 0, because d_cosim's outputs are still low when ngspice solves it, so the 1 us before the clock lets the circuit settle at the preset code on the schematic array. On the drawn array vbp_array takes longer (below).

Against the unbroken run at tt, the segmented run gave the figures below (tt, schematic, both with reltol=1e-4 in the ramp; `signoff sim signoff/loud.toml ramp --corner tt --samples 0`, 2026-12-23). A slow error that builds up over more than 8 steps would show in the unbroken run only.

| Figure | One run | Four segments |
|---|---|---|
| settle_error_lsb | 0.0159 | 0.0143 |
| step_error_lsb | 0.0036 | 0.0036 |
| retrace_settle_ns | 180 | 178 |
| analog_power_mw | 1.485 | 1.485 |

The segmented run took 53 CPU-minutes and 27.5 minutes of wall time at tt, and 64.8 CPU-minutes at ss_cold on a loaded machine, with 930 s for its longest segment.

The ramp's transients then went back to ngspice's default reltol. On a 5-step run at tt the samples 60 ns after each edge moved by at most 0.001 LSB, and the transient took about 35 % less CPU. The staircases that give the settled levels keep reltol=1e-4, because at the default their levels sat 36 uV to 40 uV below those at 1e-4 after the first code.

## On the drawn array

The comparison was repeated at tt on 2026-12-23 with unit_array extracted with capacitance only, as signoff/loud.toml now simulates it (commit 753cfd8, after `make rtl layout`). Both runs used the bench as it stands, with the default reltol in the ramp and reltol=1e-4 in the staircases. The segmented run was `signoff sim signoff/loud.toml ramp --corner tt --samples 0 --out build/ramp_tt`. The unbroken run was the same command in a scratch copy of the work tree with SEGMENT_FIRST_CODES = (1,), SIMULATIONS_AT_ONCE = 1 (to keep within three cores beside the other runs) and a limit of 240 minutes for the ramp bench; the scratch copy was not committed. Other simulations shared the machine.

| Figure | One run | Four segments |
|---|---|---|
| settle_error_lsb | 0.0354 (code 133) | 0.0699 (code 194) |
| step_error_lsb | 0.0070 | 0.0069 |
| retrace_settle_ns | 180.9 | 180.9 |
| analog_power_mw | 1.4824 | 1.4824 |
| logic_power_mw | 0.142 | 0.142 |
| start_mv | 301.11 | 301.11 |
| span_mv | 599.76 | 599.76 |
| cpu_minutes | 52.2 | 59.1 |
| Wall time (min) | 53.0 | 31.7 |

The unbroken transient took 1,783 s, against 43 minutes on the schematic at reltol=1e-4. The segments took 494 s to 669 s each, and each staircase 650 s to 711 s. The staircases of the two runs gave the same levels to the last digit.

The step error, the retrace and the power agree. The settling error does not: the segmented run reads twice the unbroken one. Judged again code by code from both run folders (judge_segment of loud.bench_ramp), the first segment agrees exactly, and each preset segment reads high by an amount that grows with its preset count and decays through the segment:

| Segment | Preset count | Excess at its first code (LSB) | Excess at its last code (LSB) |
|---|---|---|---|
| segment1 | 56 | 0.0029 (code 65) | 0.0018 (code 128) |
| segment2 | 120 | 0.0181 (code 129) | 0.0102 (code 192) |
| segment3 | 184 | 0.0433 (code 193) | 0.0238 (code 255) |

The 20 steps of the second ramp read 0.007 LSB to 0.021 LSB higher in the segmented run.

The cause was seen in a 3 us run of segment3's deck with v(xdut.vbp_array) saved (build/diag_preset, 3.2 CPU-minutes). The operating point is at code 0, and when the preset's 184 units switch together at the start, vbp_array drops by 540 uV, rings, and is still 37 uV below its operating point (0.475245 V, the same at every code) when the clock starts. It then recovers with a time constant of about 7 us, the pole of vtoi's 100 kohm filter and the array's gate capacitance, and is 32 uV low at code 193. A low vbp_array raises every unit's current, so the far end reads high in proportion to the code, and the excess grows faster than the preset count. On the schematic array the segments agreed within 0.002 LSB, so the larger kick comes from the drawn array's capacitance. How much of it the unit_on lines and how much the cells' inner nodes couple was not separated.

The segmented bench therefore overstates the settling error at tt by up to 0.043 LSB, which keeps it on the safe side of the 0.5 LSB row, and the unbroken run's 0.035 LSB is the circuit's figure. Settling the preset for five time constants would add about 35 us to each preset segment. Starting the preset segments from an operating point at the preset count would remove the step; that was tried next (below).

## A hold through the operating point, tried and not enough

The first fix tried was to hold the preset count's unit_on lines at dvdd through the operating point with voltage-controlled switches of 1 ohm, released 5 ns into the run, so that each preset segment starts from the operating point at its preset count and no units switch together. A 1 us run of segment3's deck with the hold kept vbp_array at 475.245 mV and the far end flat. The whole bench was then run at tt with the hold, after the shorted dummies had been dropped (`signoff sim --out build/ramp_tt signoff/loud.toml ramp --corner tt --samples 0`, 2026-12-23 from 23:16 UTC, commit 75b11df). For the comparison, one unbroken run of the same deck from reset was made in a scratch copy of the tree with SEGMENT_FIRST_CODES = (1,), v(xdut.vbp_array) written beside the far end and a limit of 240 minutes (`signoff sim --out build/ramp_tt signoff/loud.toml ramp --corner tt --samples 0` in /tmp/unbroken, 2026-12-23 from 23:38 UTC); the copy was not committed. Judged code by code from both run folders:

| Segment | First code: segmented, unbroken (LSB) | Last code: segmented, unbroken (LSB) | Largest difference (LSB) |
|---|---|---|---|
| segment0 | +0.0086, +0.0086 (code 1) | +0.0146, +0.0146 (code 64) | 0.0000 |
| segment1 | -0.0073, +0.0150 (code 65) | +0.0257, +0.0334 (code 128) | 0.0235 |
| segment2 | +0.0089, +0.0326 (code 129) | +0.0130, +0.0264 (code 192) | 0.0237 |
| segment3 | -0.0116, +0.0255 (code 193) | -0.0209, +0.0133 (code 255) | 0.0371 |
| second ramp | | | 0.0103 |

With the hold the preset segments read low by up to 0.037 LSB, where without it they read high by up to 0.043 LSB. The unbroken run shows why: vbp_array is not at its operating point during a ramp. It sags from 475.2450 mV at reset to 475.2341 mV at code 64 and 475.2304 mV at code 128, recovers to 475.2337 mV by code 192 and 475.2413 mV at code 255, and after the retrace, when all 255 lines fall together, it sits 28 uV high (475.2730 mV). Each step's switching leaves a little charge on vbp_array, which its 7 us pole lets build up over the ramp, so the state at any code depends on the whole ramp before it. A preset segment cannot start from that state without first simulating the ramp that made it.

## Fix: one unbroken run

Segmenting saved wall time only while the transient was much longer than the staircases. With the default reltol in the ramp and the shorted dummies left out, the unbroken transient took 1,523 s beside the two staircases (543 s and 521 s, two simulations at a time) and 43.1 CPU-minutes in all, against 45.3 CPU-minutes and about the same wall time for the four segments with the hold (376 s to 496 s a segment). The ramp bench therefore runs the ramp as one transient from reset through the retrace, the hold and 20 steps of a second ramp, beside its two staircases, and the preset in the d_cosim wrapper and the hold are gone. Its deck is the scratch copy's deck less the extra saved vector, and the figures of that run are the bench's at tt:

| Figure | Unbroken (the bench now) | Four segments with the hold | Four segments without (commit 753cfd8) |
|---|---|---|---|
| settle_error_lsb | 0.0354 (code 133) | 0.0382 (second ramp, step 6) | 0.0699 (code 194) |
| step_error_lsb | 0.00697 | 0.00708 | 0.0069 |
| retrace_settle_ns | 180.88 | 180.88 | 180.9 |
| analog_power_mw | 1.4824 | 1.4823 | 1.4824 |
| cpu_minutes | 43.1 | 45.3 | 59.1 |

The bench's judging was checked on the unbroken run's files with the new code (the same 277 steps, 0.0354 LSB at code 133, 180.88 ns and 1.4824 mW), and its tests gained a synthetic ramp with a known answer: no error on a clean ramp, an error placed 70 ns after one edge found on its code with its sign, the larger of two errors found in either order, and a ramp cut short or missing failing.
