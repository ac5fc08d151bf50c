# Ramp bench: CPU time and segments

## Symptom

Before the ramp bench was fixed, a 25-step slice from reset (32 clocks, 3.2 us) took 321 s at ss_cold on a loaded machine, about 9 s a clock, so a whole run of 286 clocks would take about 43 minutes. The whole ramp at tt in one transient then took 43 minutes and the staircase that gives the settled levels another 18, 61 CPU-minutes in all, over the 25 minutes a corner at which the plan splits the ramp. Each ngspice run of the whole circuit also holds about 1.8 GB, most of it the kit's model cards, so the machine's 23 GB takes about a dozen at once.

## Cause

Almost every time point is forced by an event: the clock source's four corners, the bridges' edges and the unit cell's driver switching. With these, a clock costs 110 to 130 time points whatever the tolerances. Raising trtol, raising itl4, a maximum step of 20 ns and a clock made by a B-source without breakpoints were tried on a 5-step run at tt. None removed more than 7 % of the points, and the B-source clock added 20 %.

## First fix: segments

The ramp ran as four segments. The first started from reset and judged codes 1 to 64. The others started with the count preset through the d_cosim wrapper (+preset=N), settled at that code for 1 us before the clock started, ran 8 steps and then judged codes 65 to 128, 129 to 192 and 193 to 255, and the last went on through the retrace, the hold and 20 steps of a second ramp. The settled levels came from two staircases of 128 codes, and the six simulations ran two at a time. The preset's operating point is at code 0, because d_cosim's outputs are still low when ngspice solves it.

On the schematic array at tt, both with reltol=1e-4 in the ramp (`signoff sim signoff/loud.toml ramp --corner tt --samples 0`, 2026-12-23), the segments gave a settle_error_lsb of 0.0143 against 0.0159 for one run, and the same step error (0.0036 LSB), retrace (178 ns against 180 ns) and power (1.485 mW). The segmented run took 53 CPU-minutes and 27.5 minutes of wall time at tt, and 64.8 CPU-minutes at ss_cold on a loaded machine. The ramp's transients then went back to ngspice's default reltol, which moved the samples 60 ns after each edge of a 5-step run by at most 0.001 LSB and took about 35 % less CPU. The staircases keep reltol=1e-4, because at the default their levels sat 36 uV to 40 uV lower after the first code.

## On the drawn array

The comparison was repeated at tt on 2026-12-23 with unit_array extracted with capacitance only (commit 753cfd8, after `make rtl layout`), both runs with the default reltol in the ramp. The segmented run was `signoff sim signoff/loud.toml ramp --corner tt --samples 0 --out build/ramp_tt`. The unbroken run was the same command in a scratch copy of the work tree, not committed, with SEGMENT_FIRST_CODES = (1,), SIMULATIONS_AT_ONCE = 1 and a limit of 240 minutes. Other simulations shared the machine. The two runs agreed on the step error (0.0070 and 0.0069 LSB), the retrace (180.9 ns), the power (1.4824 mW analog, 0.142 mW logic), the start (301.11 mV), the span (599.76 mV) and the staircase levels to the last digit. The unbroken run took 52.2 CPU-minutes and 53.0 minutes of wall time, its transient 1,783 s, and the segmented run 59.1 CPU-minutes and 31.7 minutes, each segment 494 s to 669 s.

The settling error did not agree. The unbroken run read 0.0354 LSB (code 133) and the segmented run 0.0699 LSB (code 194). Judged again code by code (judge_segment of loud.bench_ramp), the first segment agrees exactly, and each preset segment reads high by an amount that grows with its preset count and decays through the segment: 0.0029 to 0.0018 LSB after a preset of 56, 0.0181 to 0.0102 LSB after 120, and 0.0433 to 0.0238 LSB after 184. The 20 steps of the second ramp read 0.007 LSB to 0.021 LSB high.

A 3 us run of segment3's deck with v(xdut.vbp_array) saved (build/diag_preset, 3.2 CPU-minutes) shows the cause. When the preset's 184 units switch together at the start, vbp_array drops by 540 uV, rings, and is still 37 uV below its operating point (0.475245 V) when the clock starts. It recovers with a time constant of about 7 us, the pole of vtoi's 100 kohm filter and the array's gate capacitance, and a low vbp_array raises every unit's current. On the schematic array the segments agreed within 0.002 LSB, so the larger kick comes from the drawn array's capacitance. How much the unit_on lines and the cells' inner nodes each couple was not separated.

## A hold through the operating point, tried and not enough

The preset count's unit_on lines were then held at dvdd through the operating point by voltage-controlled switches of 1 ohm, released 5 ns into the run, so that each preset segment starts from the operating point at its count. A 1 us run of segment3's deck kept vbp_array at 475.245 mV. The whole bench was run at tt with the hold (`signoff sim --out build/ramp_tt signoff/loud.toml ramp --corner tt --samples 0`, 2026-12-23 from 23:16 UTC, commit 75b11df), beside an unbroken run from reset, the same command in a scratch copy of the tree in /tmp/unbroken (from 23:38 UTC, SEGMENT_FIRST_CODES = (1,), v(xdut.vbp_array) saved, not committed). Judged code by code, segment0 agreed exactly, and the preset segments now read low, by up to 0.0235, 0.0237 and 0.0371 LSB, and the second ramp differed by up to 0.0103 LSB.

The unbroken run shows why. vbp_array sags from 475.2450 mV at reset to 475.2341 mV at code 64 and 475.2304 mV at code 128, recovers to 475.2413 mV by code 255, and after the retrace, when all 255 lines fall together, sits 28 uV high (475.2730 mV). Each step leaves a little charge on vbp_array, which its 7 us pole lets build up, so the state at any code depends on the whole ramp before it, and a preset segment cannot start from it without simulating that ramp.

## Fix: one unbroken run

With the default reltol and the shorted dummies left out, the unbroken transient took 1,523 s beside the two staircases (543 s and 521 s) and 43.1 CPU-minutes in all, against 45.3 CPU-minutes and about the same wall time for the four segments with the hold. The ramp bench therefore runs the ramp as one transient from reset through the retrace, the hold and 20 steps of a second ramp, beside its two staircases, and the preset and the hold are gone. Its deck is the scratch copy's less the extra saved vector, and that run's figures are the bench's at tt:

| Figure | Unbroken (the bench now) | Four segments with the hold | Four segments without (commit 753cfd8) |
|---|---|---|---|
| settle_error_lsb | 0.0354 (code 133) | 0.0382 (second ramp, step 6) | 0.0699 (code 194) |
| step_error_lsb | 0.00697 | 0.00708 | 0.0069 |
| retrace_settle_ns | 180.88 | 180.88 | 180.9 |
| analog_power_mw | 1.4824 | 1.4823 | 1.4824 |
| cpu_minutes | 43.1 | 45.3 | 59.1 |

The bench's judging gave the same on the unbroken run's files (277 steps, 0.0354 LSB at code 133, 180.88 ns, 1.4824 mW), and its tests gained a synthetic ramp with a known answer: no error on a clean ramp, an error 70 ns after one edge found on its code with its sign, the larger of two errors found in either order, and a short or missing ramp failing.
