# CPU of the whole circuit on the drawn array

## Measurement

Before signoff/loud.toml took the array's layout key, one static run at tt was timed on the extracted array with capacitance only (`signoff sim signoff/loud.toml static --corner tt --samples 0` in a scratch work tree, 2026-12-23 from 16:38 UTC, with other simulations sharing the machine). It took 20.7 CPU-minutes and 11.2 minutes of wall time for its two staircases, and each ngspice held 2.2 GB. The same bench on the schematic took 13.0 CPU-minutes at tt in the CI run of the first landed circuit, so the drawn array costs about 1.6 times as much.

A 20-code slice of the same staircase (6 us), run alone on the extracted array with `rusage all`, took 89 s of analysis: 1,192 time points (913 accepted, 279 rejected) and 3,901 transient iterations, with 64 s in matrix load, 11 s in factoring and 2 s in solving. Loading dominates, that is the evaluation of the devices and of the 16,492 extracted capacitors. The extraction also keeps the 608 shorted dummy transistors of the ring, about 16 % more devices than the 3,200 of the schematic, which ngspice evaluates like any other. The same slice on the schematic array did not run (its deck was built wrong), so the time points and iterations of the two netlists were not compared.

## Decision

The benches were left as they were. The whole circuit keeps capacitance-only extraction, because the array's own configuration, with resistance, already holds the rows that need the drawn resistance, and a resistive extraction of the whole circuit would multiply the matrix's fill-in as it does for the array bench (the note on the array bench). The ramp and static benches got longer time limits (90 and 45 minutes), and signoff runs the whole circuit with four jobs instead of five, because eight whole-circuit simulations at 2.2 GB each then fit in the machine's memory beside the array's configuration, which runs at the same time.
