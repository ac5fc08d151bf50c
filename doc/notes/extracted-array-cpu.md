# CPU of the whole circuit on the drawn array

## Measurement

Before signoff/loud.toml took the array's layout key, one static run at tt was timed on the extracted array with capacitance only (`signoff sim signoff/loud.toml static --corner tt --samples 0` in a scratch work tree, 2026-12-23 from 16:38 UTC, with other simulations sharing the machine). It took 20.7 CPU-minutes and 11.2 minutes of wall time for its two staircases, and each ngspice held 2.2 GB. The same bench on the schematic took 13.0 CPU-minutes at tt in the CI run of the first landed circuit, so the drawn array costs about 1.6 times as much.

A 20-code slice of the same staircase (6 us), run alone on the extracted array with `rusage all`, took 89 s of analysis: 1,192 time points (913 accepted, 279 rejected) and 3,901 transient iterations, with 64 s in matrix load, 11 s in factoring and 2 s in solving. Loading dominates, that is the evaluation of the devices and of the 16,492 extracted capacitors. The extraction also keeps the 608 shorted dummy transistors of the ring, about 16 % more devices than the 3,200 of the schematic, which ngspice evaluates like any other. The same slice on the schematic array did not run (its deck was built wrong), so the time points and iterations of the two netlists were not compared.

## Decision

The benches were left as they were. The whole circuit keeps capacitance-only extraction, because the array's own configuration, with resistance, already holds the rows that need the drawn resistance, and a resistive extraction of the whole circuit would multiply the matrix's fill-in as it does for the array bench (the note on the array bench). The ramp and static benches got longer time limits (90 and 45 minutes), and signoff runs the whole circuit with four jobs instead of five, because eight whole-circuit simulations at 2.2 GB each then fit in the machine's memory beside the array's configuration, which runs at the same time.

## Shorted dummies left out

The 688 transistors of the dummy ring have every pin on one node in the extraction, so they carry no current and add no charge, but ngspice evaluates them at every iteration. The static, ramp and trim benches now simulate a copy of signoff's netlist without them (loud.decks.without_shorted), and print how many were left out as shorted_transistors.

A 16-code slice of the static staircase (codes 100 to 115, tt, extracted array with capacitance only, 2026-12-23) was run with `rusage all` to measure the gain and to try other settings. Times are user CPU on a shared machine.

| Deck | CPU (s) | Time points, accepted / rejected | Transient iterations | Largest level change against the first deck (LSB) |
|---|---|---|---|---|
| as the bench ran it | 97 | 732 / 248 | 3,177 | |
| without the shorted transistors | 82 | 732 / 248 | 3,177 | 0.00000 |
| hold of 200 ns instead of 300 ns | 105 | | 3,140 | 0.0046 |
| edges of 20 ns instead of 1 ns | 112 | | 3,252 | 0.0031 |
| without the shorted transistors, trtol=25 | 67 | 496 / 108 | 2,025 | 0.021 |
| without the shorted transistors, method=gear | 104 | 918 / 291 | 3,798 | 0.0030 |
| without the shorted transistors, bypass=1 | 105 | 853 / 284 | 3,801 | not read |

Leaving the dummies out gives the same levels to the last digit, with 15 % less CPU and 1.81 GB instead of 2.16 GB a run. A shorter hold and slower edges do not save time points, because the points are spent on the settling just after each edge, and trtol=25 saves 18 % more but moves the levels by 0.02 LSB, so neither was taken. With the smaller runs, signoff runs the whole circuit with five jobs: at most ten whole-circuit runs of about 1.8 GB are then in memory, beside the array bench's one of 1.9 GB.

## CI with the unbroken ramp

Two CI runs on clean clones followed, both with an empty HOME and five jobs for the whole circuit:

| Run | Wall time (min) | Whole circuit's spec check (s) | Array configuration |
|---|---|---|---|
| commit 9fb68da, 2026-12-24 00:11 to 01:15 UTC | 63.9 | 3652 | failed: array at ss_cold stopped at its 15-minute limit (the note on the array bench) |
| commit bebb26e, 2026-12-24 01:19 to 02:20 UTC | 61.0 | 3477 | SIGNOFF PASS |

In both, signoff ran the static bench's eleven runs first, five at a time with two simulations each, and started the three ramp benches about 26 minutes in, when the last static run began. Each ramp's transient then took about 30 minutes of wall time beside the other simulations, against 25 minutes alone, and the short benches and the planted circuit fault followed it. The order comes from signoff and is not set by the project. What is left to bring CI under 60 minutes is the ramp's transient (about 26 CPU-minutes alone at tt) or the static bench's 207 CPU-minutes over eleven runs; neither was changed here, and the row ci_time stays on the pending list.

## CI with the model, the logic's benches and the flow

The model, logic, reset and flow benches and two more planted faults were added next. The CI run of commit a5dcc03 (2026-12-24 from 06:03 to 07:21 UTC, clean clone, empty HOME, five jobs) took 78.0 minutes and passed. The static runs took 18.5 to 21.6 CPU-minutes each and the ramps 46.5 to 50.1, a little more than in the run of bebb26e, and signoff started the ramps 29 minutes in, when the last static run began. The new benches serve the last rows of the limits, so signoff starts them after startup, about 63 minutes in. The model bench was therefore changed before the run to cut its wall time: its sweep runs as four staircases of 64 codes beside its block decks, four simulations at a time, which took 7.3 minutes of wall time for 24.8 CPU-minutes. The same bench with two staircases after the block decks took about 17 minutes.

The runs of the whole circuit need about 470 CPU-minutes in all (eleven static runs 227, three ramps 145, the model 25, fifteen trim runs about 37, the twelve short decks about 25, the flow and reset benches 6.5, and the faults' reruns), and the array's configuration about 50 more. Spread over 8 cores with every core busy that is 65 minutes, so 60 minutes cannot be met by changing the number of jobs or the order of the runs. Only a lower CPU for each time point of the whole circuit would do it. The attempts at that are in the table above (a shorter hold, slower edges, trtol=25, method=gear and bypass=1), in the note on the static sweep's convergence (a staircase from a B-source) and in the note on the ramp bench (raised trtol and itl4, a 20 ns maximum step, a B-source clock, and the preset segments). Each either saved no time points or moved the levels. bypass=1 was tried once more on 2026-12-24 on a 16-code staircase from code 0 at tt, with the header and netlist of the CI run of 0479605: it took 104 s of CPU against 88 s, fell back from dynamic to true gmin stepping at the operating point, and put code 15 at 285.0 mV instead of 336.4 mV, so it gives wrong levels here.
