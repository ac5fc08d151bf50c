# LOUD

LOUD is the ramp generator of the single-slope column converters in a capsule-endoscope image sensor, on SKY130. It produces an 8-bit staircase from 300 mV to 900 mV at 10 MHz, one step on each rising clock edge, and drives 320 column comparators, modelled as 8 pF in a four-section RC ladder of 400 ohm. Every step settles at the far end of that ladder within half an LSB (1.18 mV) in 60 ns. The start of the ramp has a 5-bit production trim.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the logic is SystemVerilog. The current-source array is drawn in Magic, and every bench of the whole circuit simulates its extracted netlist. The whole ramp runs in ngspice on transistors, with the logic in Icarus through d_cosim.

## Block diagram

```
  vref 0.6 V                     vbp_array, vcp (decoupled to vdd)
     |                       +---------------------------------+
  +--v-----------+  100 kohm |  unit_array                     |  out_dac   +-------------+  out   +------------------+
  | vtoi         |--/\/\/--->|  255 ramp units                 |----------->| ramp_buffer |------->| column load      |
  | miller_amp   |           |  112 fixed units                |     |      | folded      |        | 4 x (100 ohm,    |
  | 15 ref units |           |  31 trim units (1,2,4,8,16)     |    RL      | cascode,    |        |      2 pF)       |
  | R_bias       |           |  2 spare                        |  17 segs   | unity gain  |        | far end          |
  | fixed bias   |           +-----^----------------------^----+     |      +------^------+        +------------------+
  +------+-------+                 | unit_on[254:0]       | trim[4:0]  vss         | fixed bias
         +--------------------------------------------------------------------------+
  clk, rst_n, run --> loud_logic --> unit_on[254:0], code[7:0] (Gray)
                      counter, two 4:15 decoders, row-column logic, output register
```

## Results

The figures below come from `.ci/run` on a clean clone of commit bebb26e with an empty HOME, 2026-12-24 from 01:19 to 02:20 UTC (61.0 minutes on 8 cores, call it the CI run). Its whole-circuit configuration ended SIGNOFF OPEN with every failure on the pending list, and its array configuration ended SIGNOFF PASS.

Every whole-circuit figure is on the extracted array (capacitance only) with the other blocks as schematics with estimated wire loads outside the array; signoff labels such a mixed netlist "schematic". The array's rows are on its extraction with resistance. Where a row has mismatch samples, the tt column gives the worst of its samples at tt.

| Row | Limit | tt | Worst, where | Netlist | Status |
|---|---|---|---|---|---|
| inl | at most 0.5 LSB | 0.0181 | 0.0224, ss_cold | extracted array | met |
| inl_mismatch | at most 0.5 LSB | 0.180 | 0.180, tt sample 3 | extracted array | met |
| dnl | at most 0.25 LSB | 0.0079 | 0.0091, ss_cold | extracted array | met |
| dnl_mismatch | at most 0.25 LSB | 0.0220 | 0.0220, tt sample 1 | extracted array | met |
| span | 582 to 618 mV | 599.76 | 599.49, ss_cold | extracted array | met |
| span_mismatch (the project's own) | 582 to 618 mV | 597.6 to 601.0 | 597.62, tt sample 3 | extracted array | met |
| settling | at most 0.5 LSB | 0.0354 | 0.0551, ss_cold | extracted array | met |
| ramp_typical | at most 0.5 LSB | 0.0070 | 0.0070, tt | extracted array | met |
| ramp_corners | at most 0.5 LSB | 0.0070 | 0.0223, ss_cold | extracted array | met |
| power | at most 2.2 mW | 1.624 | 1.624, tt only | extracted array | met |
| start_trimmed | at most 1 LSB | 0.380 | 0.430, ss_cold sample 2 | extracted array | met |
| start_drift (stretch) | at most 2 LSB | 0.074 | 0.100, ss_cold sample 3 | extracted array | met |
| noise (.noise estimate) | at most 0.47 mV | 0.123 | 0.132, ff_hot | extracted array | met |
| vtoi_stability | at least 45 deg | 66.4 | 60.6, ff_hot | extracted array | met |
| buffer_stability | at least 45 deg | 62.7 | 59.8, ff_hot | extracted array | met |
| startup | at most 1 % | 0.032 | 0.072, ss_cold | extracted array | met |
| array_inl | at most 0.5 LSB | 0.0120 | 0.0146, ss_cold | array with resistance | met |
| array_gradient_x (the project's own) | at most 0.1 LSB | 0.0073 | corner-free | array with resistance | met |
| array_gradient_y (the project's own) | at most 0.1 LSB | 0.0054 | corner-free | array with resistance | met |
| array_coupling (the project's own) | at most 2.5 fF | 1.54 | corner-free | array with resistance | met |
| model_agreement, model_yield | | | | | pending, the model is not built yet |
| logic_bench, logic_reset | | | | | pending, not built yet |
| flow_violations, flow_setup_slack, flow_hold_slack | | | | | pending, not built yet |

The array's DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches 3,200 devices and 266 ports. Both planted faults were caught in the CI run: miller_amp's compensation on the mirror's diode node fails vtoi_stability (-137 deg at tt), and the ramp rows filled in row order fail array_gradient_y (0.318 LSB). The mismatch samples drew other values than in the CI run of commit 9600da3 (inl_mismatch 0.138 there), most likely because the 688 shorted dummies are no longer in the netlist and ngspice draws each instance's mismatch in netlist order; the rows were met in both.

The power at tt is 1.482 mW of analog supply over the full ramp and 0.142 mW for the logic. The logic's figure is OpenSTA's report_power on the synthesised netlist with the kit's typical Liberty and the switching activity of an RTL run through the ramp bench's own sequence; it has no clock tree or wires yet. The retrace settles within half an LSB of the start in 181 ns at tt and 224 ns at ss_cold, inside the four-clock hold of 400 ns. Settling is judged as the worst error from 60 ns after each edge to the next edge, over the whole first ramp and 20 steps of a second one. Noise is a .noise estimate of the circuit held at code 128, because ngspice has no periodic noise analysis.

![far end of the ramp at tt](doc/plots/ramp_far_end.png)

The plot is drawn by scripts/plot_ramp.py from the ramp bench's tt run in the CI run, on the extracted array. `make ramp` draws the same plot from a fresh run.

## Drawn array

unit_array, the current-source array, is drawn by layout/unit_array.tcl, a short Magic script that places the kit's device generators and paints the wiring (`make layout`, about 2 s). The core holds 25 rows of 16 sites of 19.0 um by 13.4 um inside one ring of dummy sites, 342.0 um by 376.8 um with its buses (128,866 um2, signoff's unit_array.area_um2 in the CI run). Rows 0, 3, ..., 24 hold the 112 fixed units, the 31 trim units and one spare, and the other 16 rows hold the 255 ramp units and the second spare. Units 2j and 2j+1 sit on sites point-symmetric about the centre, so a linear gradient cancels after every pair. vbp and vcp run as grids on metal2 and metal4, shielded by vdd from every unit_on and trim line and from out. The layer plan and the failures met on the way are in the note "Array layout".

![the drawn array](doc/plots/unit_array.png)

signoff/unit_array.toml judges the array alone, extracted with resistance: DRC in the kit's KLayout deck and Magic's full rules, LVS in netgen (the 608 dummy devices are dropped as shorted), the array's INL into its matched load, and rows of the project's own on the drawn site map. The bench `array_map` follows each unit_on line through the extracted netlist to the position of its unit source, checks that every line reaches exactly one site, and prints the INL that a 1 % linear gradient along each axis adds to that map, together with the extracted coupling to vbp. signoff/loud.toml gives unit_array its layout key with capacitance only, so every bench of the whole circuit simulates the extracted array. The plot is drawn by scripts/plot_layout.py from the built GDS.

## The unit-element ratio

Every unit current is a copy of a reference current that the V-to-I generator forces through one res_high_po segment, and the load is 17 such segments in parallel. The reference device is 15 unit sources in parallel, so the output of code n with start trim t is

    V(n, t) = (112 + t + n) * Vref / 255

because 15 * 17 = 255. The span is Vref to first order, whatever the sheet resistance, the temperature or the transistor corner. This ratio of unit elements is what sets LOUD apart from a ramp trimmed for span: only the start needs a trim.

## Operation

While run is low the logic holds code 0 and the output rests at the start level. With run high each rising clk edge advances the count by one and exactly one more ramp unit turns on. The count stops at 255. When run falls, code 0 is loaded on the next edge and the output retraces to the start. The logic then holds code 0 for four clocks whatever run does, because the retrace takes 161 ns to 224 ns (ff_hot to ss_cold, in the CI run). rst_n clears the logic asynchronously and is released through a two-stage synchroniser, after which the same hold applies.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | analog, 1.71 V to 1.89 V |
| dvdd | supply | logic, 1.71 V to 1.89 V |
| vref | input | 0.6 V reference, sets the span |
| out | output | ramp, drives the column ladder |
| clk | input | 10 MHz |
| rst_n | input | asynchronous reset, low active |
| run | input | synchronous to clk, high while a ramp runs |
| trim[4:0] | input | start trim, 16 nominal, one LSB a code |
| code[7:0] | output | Gray-coded count, from the same register stage as unit_on |

unit_on[k] is high exactly when the count is above k. The array's placement alone maps k to a physical site. code[7:0] is Gray coded straight from its own flops, because each column memory latches it at its own comparator's instant, and a binary carry could leave a memory far from either neighbouring code.

The trim procedure is a successive approximation on trim[4:0] at 27 C: each bit from the top down is kept if the start lies at or below 300 mV with it set, and the last code is then compared with the next one above, keeping the nearer.

## Set-up and use

Two commands set up a fresh machine and run everything:

    make ramp     # the whole ramp at typical; writes doc/plots/ramp_far_end.png
    make test     # the tests, then signoff run on every configuration in signoff/

Both install the Python packages of requirements.txt, build the logic from source (Icarus Verilog, and Yosys for the power estimate) and draw the array (`make layout`, Magic). They need ngspice with d_cosim and Icarus support, Yosys, OpenSTA, Magic, Netgen, KLayout, the SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification from the project's benches, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which also lists the parts not built yet. CI runs `.ci/run`, which installs what is missing and runs `make test`.

## Benches

Every row of the specification has its bench in signoff/loud.toml, and every bench there runs the whole circuit: loud_ramp with its column load, vref through 100 ohm, the code and trim pins through a real source impedance, and the extracted array. signoff/unit_array.toml holds the array's own benches. The CPU of one run in the CI run, from the benches' own cpu_minutes where they print it, is:

| Bench | Simulations a run | CPU a run (min) | Runs in CI |
|---|---|---|---|
| ramp | 3, two at a time: the ramp beside two staircases | 44.0 / 42.4 / 41.5 at tt / ss_cold / ff_hot | 3 |
| static | 2, side by side | 20.8 / 19.2 / 18.4 at tt / ss_cold / ff_hot, 17.3 to 20.3 for the samples | 11 |
| trim | 1, in pipe mode | 1.9 to 2.4, from its own log of ngspice's CPU | 15 |
| stab_buffer, stab_vtoi, noise, startup | 1 | not printed; 1.0 to 2.5 minutes of wall time each, from the times of each run's deck and log | 3 each |
| array_map | none, reads the netlist | seconds | 1 |
| array | 1 | 5.8 / 12.4 / 1.7 at tt / ss_cold / ff_hot | 3 |

The CI run took 61.0 minutes of wall time on 8 cores, just over the 60 minutes aimed at; the whole circuit's spec check took 3477 s, and the array's configuration ran beside it and ended first. Each whole-circuit simulation on the drawn array holds about 1.8 GB once the ring's 688 shorted dummies are left out, so signoff runs the whole circuit with five jobs and the array's configuration beside it with one (the note "CPU of the whole circuit on the drawn array"). signoff runs the static bench's eleven runs before the ramp's three, and the ramp's transient, about 26 CPU-minutes alone, then sets the end. The ramp runs as one transient from reset through the retrace, the hold and 20 steps of a second ramp, beside the two staircases that give the settled levels. Four segments with the count preset were used before; on the drawn array they misjudged settling by up to 0.04 LSB, because vbp_array carries a slow memory of the ramp, and they saved no CPU (the note "Ramp bench: CPU time and segments"). The array bench's sweep falls back to gmin stepping at nearly every point, which sets its CPU at ss_cold (the note "Array bench").

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block; unit_array and loud_ramp are generated by scripts/ |
| layout/ | the Magic script that draws unit_array |
| rtl/ | loud_logic and its d_cosim wrapper |
| benches/ | ngspice decks, generated bench parts and the activity bench of the logic |
| loud/ | measurements, bench scripts and the trim procedure |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review table and notes on design failures met on the way |
