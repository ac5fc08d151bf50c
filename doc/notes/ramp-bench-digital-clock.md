# Ramp bench: a digital clock

## Symptom

The ramp's transient spent about 85 time points a clock at tt and ss_cold, most of them regrowing the time step after breakpoints. The analog clock pulse set four breakpoints a clock (the corners of its two edges) and the output bridges one more, at the start of their edges. Each breakpoint cuts the next step to a tenth of the step before it, and the step then regrows by doubling.

## Fix

The clock is an XSPICE d_osc at 10 MHz that feeds the d_cosim logic directly, with no analog node, so only the output bridges still set breakpoints. rst_n and run stay analog through their adc_bridge, because they switch only three times a run. The judge takes the clock edges from their known times (FIRST_EDGE plus a whole number of periods) and still checks the code that every edge loaded, read from the code outputs.

ngspice's d_osc ignores rise_delay and switches exactly on its schedule. The input bridge of the analog clock added 1 ns and a lag that depended on where the time points fell, so the output edges came 2.00 ns to 2.21 ns after the clock's crossing (2.14 ns on average at tt). d_cosim's delay is therefore 2 ns, and every output edge now starts exactly 2 ns after its clock edge. All 263 output bridges switch at one event time, so their edges already started together, and ngspice's dac_bridge posts no breakpoint at the end of an edge.

## Result

Both runs used `signoff sim signoff/loud.toml ramp --corner CORNER --samples 0` on 2026-12-24, in two copies of the work tree at commit 5e93948, whose settled levels still came from the two staircases, one as it was and one with the digital clock. Each pair ran at the same time beside other simulations on the machine. Points a clock are the rows of ramp.txt over the 286.5 clocks simulated.

| Figure | tt, pulse | tt, d_osc | ss_cold, pulse | ss_cold, d_osc |
|---|---|---|---|---|
| time points a clock | 84.8 | 50.6 | 85.8 | 50.4 |
| ramp transient CPU (s) | 1,825 | 1,282 | 2,065 | 1,631 |
| settle_error_lsb | 0.033815 (code 6) | 0.034031 (code 11) | 0.053964 (code 11) | 0.054888 (code 11) |
| step_error_lsb | 0.0069607 | 0.0079823 | 0.022289 | 0.023298 |
| retrace_settle_ns | 181.28 | 177.70 | 220.35 | 218.51 |
| analog_power_mw | 1.4785 | 1.4785 | 1.2237 | 1.2237 |
| logic_power_mw | 0.142 | 0.142 | | |
| cpu_minutes (bench) | 52.0 | 43.0 | 55.1 | 51.2 |

Judged step by step, the magnitude of each step's settling error moved by at most 0.0021 LSB at tt and 0.0025 LSB at ss_cold, and each step size by at most 0.0023 LSB. The bench's cpu_minutes also holds the two staircases, whose CPU varied by 10 % with the machine's load.

retrace_settle_ns is the first stored time point after the last one outside half an LSB, so it moves with the time points. At the retrace they lie 3.1 ns to 3.7 ns apart. Interpolated linearly between those two points, the crossing is at 178.53 ns with the pulse and 177.70 ns with d_osc at tt, and at 218.77 ns and 218.47 ns at ss_cold.
