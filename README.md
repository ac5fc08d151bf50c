# LOUD

LOUD is the ramp generator of the single-slope column converters in a capsule-endoscope image sensor, on SKY130. It produces an 8-bit staircase from 300 mV to 900 mV at 10 MHz, one step on each rising clock edge, and drives 320 column comparators, modelled as 8 pF in a four-section RC ladder of 400 ohm. Every step settles at the far end of that ladder within half an LSB (1.18 mV) in 60 ns. The start of the ramp and its span each have a 5-bit production trim.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the logic is SystemVerilog. The current-source array is drawn in Magic, and every bench of the whole circuit simulates its extracted netlist. The whole ramp runs in ngspice on transistors, with the logic in Icarus through d_cosim.

## Block diagram

```
  vref 0.6 V                     vbp_array, vcp (decoupled to vdd)
     |                       +---------------------------------+
  +--v-----------+  100 kohm |  unit_array                     |  out_dac   +-------------+  out   +------------------+
  | vtoi         |--/\/\/--->|  255 ramp units                 |----------->| ramp_buffer |------->| column load      |
  | miller_amp   |           |  112 fixed units                |     |      | folded      |        | 4 x (100 ohm,    |
  | 14 ref units |           |  31 trim units (1,2,4,8,16)     |    RL      | cascode,    |        |      2 pF)       |
  | gain_trim    |           |  2 spare                        |  17 segs   | unity gain  |        | far end          |
  | R_bias       |           +-----^----------------------^----+     |      +------^------+        +------------------+
  | fixed bias   |<-- gtrim[4:0]     |                      |
  +------+-------+                 | unit_on[254:0]       | trim[4:0]  vss         | fixed bias
         +--------------------------------------------------------------------------+
  clk, rst_n, run --> loud_logic --> unit_on[254:0], code[7:0] (Gray)
                      counter, two 4:15 decoders, row-column logic, output register
```

## Results

The figures below come from `.ci/run` on a clean clone of commit 55daba7 with an empty HOME, from 11:44 UTC to 13:04 UTC on 2026-12-25 (79.4 minutes on 8 cores and 302.6 CPU-minutes, call it the CI run). signoff/unit_array.toml ended SIGNOFF PASS. signoff/loud.toml ended SIGNOFF OPEN, because the project's own row trim_gmin is not met and stands on the pending list; every row of the specification and every other row of the project's own was met. Nothing else ran on the machine during the run but reads of its files.

Every whole-circuit figure is on the extracted array (capacitance only) with the other blocks as schematics with estimated wire loads outside the array; signoff labels such a mixed netlist "schematic". The array's rows are on its extraction with resistance. Where a row has mismatch samples, the tt column gives the worst of its samples at tt. The static rows (inl, dnl, span and their mismatch rows) read one .dc sweep of the whole circuit over its 256 codes.

| Row | Limit | tt | Worst, where | Netlist | Status |
|---|---|---|---|---|---|
| inl | at most 0.5 LSB | 0.0131 | 0.0197, ff_hot | extracted array | met |
| inl_mismatch | at most 0.5 LSB | 0.149 | 0.149, tt sample 3 | extracted array | met |
| dnl | at most 0.25 LSB | 0.00026 | 0.00035, ff_hot | extracted array | met |
| dnl_mismatch | at most 0.25 LSB | 0.0256 | 0.0256, tt sample 7 | extracted array | met |
| span | 582 to 618 mV | 599.55 | 599.32, ff_hot | extracted array | met |
| span_mismatch (the project's own) | 582 to 618 mV | 597.29 to 604.97 | 604.97, tt sample 8 | extracted array | met |
| settling | at most 0.5 LSB | 0.197 | 0.318, ff_hot | extracted array | met |
| ramp_typical | at most 0.5 LSB | 0.0079 | 0.0079, tt | extracted array | met |
| ramp_corners | at most 0.5 LSB | 0.0079 | 0.0232, ss_cold | extracted array | met |
| power | at most 2.2 mW | 1.628 | 1.628, tt only | extracted array | met |
| start_trimmed | at most 1 LSB | 0.228 | 0.248, ff_hot sample 2 | extracted array | met |
| start_drift (stretch) | at most 2 LSB | 0.044 | 0.048, ss_cold sample 3 | extracted array | met |
| noise (.noise estimate) | at most 0.47 mV | 0.124 | 0.133, ff_hot | extracted array | met |
| vtoi_stability | at least 45 deg | 80.8 | 77.1, ss_cold | extracted array | met |
| buffer_stability | at least 45 deg | 62.7 | 59.8, ff_hot | extracted array | met |
| startup | at most 1 % | 0.046 | 0.065, ff_hot | extracted array | met |
| model_agreement | at most 0.2 LSB | 0.00008 | tt only | model against the extracted array | met |
| model_yield (stretch) | at least 99 % | 100 | tt only | model | met |
| logic_bench | 0 failures | 0 | no corner | RTL | met |
| logic_reset | 0 unknowns | 0 | no corner | RTL and routed netlist | met |
| flow_violations | 0 | 0 | slow and fast Liberty | routed logic | met |
| flow_setup_slack | at least 0 ns | 8.31 | 8.31, slow Liberty | routed logic | met |
| flow_hold_slack | at least 0 ns | 0.093 | 0.093, fast Liberty | routed logic | met |
| vtoi_tail_margin (the project's own) | at least 100 mV | 439.8 | 266.2, ss_cold | extracted array | met |
| unit_cascode_margin (the project's own) | at least 100 mV | 242.4 | 166.3, ss_cold | vtoi and one unit cell | met |
| gain_trim_range (the project's own) | at least 3 % either side | 3.235 | 3.230, ss_cold | extracted array | met |
| gain_trim_steps (the project's own) | every step 0.1 % to 0.3 %, monotonic | 0.186 to 0.255 | 0.258, ss_cold sample 5 (smallest 0.183, ss_cold sample 4) | extracted array | met |
| span_trimmed (the project's own) | at most 0.5 LSB from 600 mV | 0.257 | 0.316, ff_hot sample 5 | extracted array | met |
| array_inl | at most 0.5 LSB | 0.0176 | 0.0238, ff_hot | array with resistance | met |
| array_gradient_x (the project's own) | at most 0.1 LSB | 0.0073 | corner-free | array with resistance | met |
| array_gradient_y (the project's own) | at most 0.1 LSB | 0.0054 | corner-free | array with resistance | met |
| array_coupling (the project's own) | at most 2.5 fF | 1.54 | corner-free | array with resistance | met |

Each .dc bench prints gmin_points, the points of its sweep that fell into gmin stepping, and rows of the project's own hold it at 4. In the CI run they were:

| Row | Sweep | tt | Worst, where | Status |
|---|---|---|---|---|
| static_gmin, static_gmin_mismatch | 256 codes | 2 | 2 at tt and ff_hot and every sample; 1 at ss_cold | met |
| ramp_gmin | 256 codes | 2 | 2, tt and ff_hot | met |
| model_gmin | 256 codes | 2 | tt only | met |
| gain_gmin | the gain register up at code 0, the code up to 255, the register down, 753 points | 2 to 3 | 3, tt sample 1 | met |
| trim_gain_gmin | the same sweep in the trim bench | 2 to 3 | 4, ss_cold sample 4 | met |
| trim_gmin | 32 trim codes at code 0 | 3 to 6 | 11, ss_cold sample 5; 12 of 15 runs above 4 | not met, pending |
| trim_drift_gmin | 0 C to 85 C in 18 points | 2 | 2 in every run | met |
| array_gmin | 33 codes | 0 | 1, ss_cold and ff_hot | met |

The operating point always needs gmin stepping, and so does the point after it, because ngspice's sweep has not yet written its newest state vector there (the note "Static code sweep: gmin stepping at every code"). The trim sweep's other points fall where a trim pin moves while ramp_buffer sits at the bottom of its range; with an ideal buffer, or at code 128, the same sweep needs only the first points (the note "Trim sweep: gmin stepping at the trim pins' steps").

The array's DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches 3,200 devices and 266 ports. The five planted faults were caught in the CI run:

| Fault | Slip | Caught by |
|---|---|---|
| miller_cap_wrong_node | miller_amp's compensation on the mirror's diode node | vtoi_stability, -124.7 deg at tt |
| site_rows_in_order | the ramp rows of the array filled in row order | array_gradient_y, 0.318 LSB |
| gtrim_bits_swapped | gtrim0 and gtrim1 exchanged at loud_ramp's vtoi instance | gain_trim_steps, a rise of 0.214 % to 0.224 % in every one of its 15 runs |
| miller_input_well_on_vdd | the well of one miller_amp input device on vdd; it moves the model's loop offset from -0.275 mV to +122.2 mV, after which the model bench stops with levels beyond its curve's 1.0 V (`signoff sim signoff/loud.toml model --corner tt` on a copy of commit d83b2b1 with the patch applied, outside CI) | startup, 14.7 % to 27.3 % against 0.046 % to 0.065 % |
| hold_one_clock_short | the hold after run falls one clock short | logic_bench, 10,171 failures |

The power at tt is 1.486 mW of analog supply over the full ramp and 0.142 mW for the logic. The logic's figure is OpenSTA's report_power on the synthesised netlist with the kit's typical Liberty and the switching activity of an RTL run through the ramp bench's own sequence, without clock tree or wires. The flow bench gives 0.226 mW for the routed logic with its clock tree and extracted wires and the same activity. With that figure the total would be 1.712 mW, 0.084 mW more and still 0.49 mW inside the limit; the power row keeps the synthesis figure because benches share no results. The retrace settles within half an LSB of the start in 178 ns at tt, 185 ns at ff_hot and 218 ns at ss_cold, inside the four-clock hold of 400 ns, but it leaves a tail: all 255 unit cascodes switching off at once pull vcp down by about 19 mV, and vcp, since its re-split the gate of a replica that carries two unit currents, returns over about 2 us, so the start of the second ramp lies 0.22 LSB (tt) to 0.34 LSB (ff_hot) above its static level 200 ns after the retrace. That tail is the worst settling figure at every corner (code 0 at tt and ff_hot, code 1 at ss_cold), against 0.05 LSB before the re-split; it is still inside the row, and the fix, a lower-impedance vcp, goes with the retrace and the hold of the 20 MHz step (the note "vcp kicked by the retrace: the start of the second ramp"). Settling is judged as the worst error from 60 ns after each edge to the next edge, over the whole first ramp and 20 steps of a second one. Noise is a .noise estimate of the circuit held at code 128, because ngspice has no periodic noise analysis. The buffer's offset moves by at most 0.275 mV over the range in the eight static samples of the CI run (tt sample 3; 0.153 mV next, sample 5), above the 0.10 LSB (0.235 mV) that the INL budget gives it in that one sample, whose INL of 0.149 LSB is the worst of the eight and inside the row (the note "ramp_buffer offset change across the range"). In the CI run of commit d83b2b1 the largest was 0.191 mV; why sample 3 moved was not traced.

![far end of the ramp at tt](doc/plots/ramp_far_end.png)

The plot is drawn by scripts/plot_ramp.py from the ramp bench's tt run in the CI run, on the extracted array. `make ramp` draws the same plot from a fresh run. The datasheet holds the other curves.

## Drawn array

unit_array, the current-source array, is drawn by layout/unit_array.tcl, a short Magic script that places the kit's device generators and paints the wiring (`make layout`, about 2 s). The core holds 25 rows of 16 sites of 19.0 um by 13.4 um inside one ring of dummy sites, 342.0 um by 376.8 um with its buses (128,866 um2, signoff's unit_array.area_um2 in the CI run). Rows 0, 3, ..., 24 hold the 112 fixed units, the 31 trim units and one spare, and the other 16 rows hold the 255 ramp units and the second spare. Units 2j and 2j+1 sit on sites point-symmetric about the centre, so a linear gradient cancels after every pair. vbp and vcp run as grids on metal2 and metal4, shielded by vdd from every unit_on and trim line and from out. The layer plan and the failures met on the way are in the note "Array layout".

![the drawn array](doc/plots/unit_array.png)

signoff/unit_array.toml judges the array alone, extracted with resistance: DRC in the kit's KLayout deck and Magic's full rules, LVS in netgen (the 608 dummy devices are dropped as shorted), the array's INL into its matched load, and rows of the project's own on the drawn site map. The bench `array_map` follows each unit_on line through the extracted netlist to the position of its unit source, checks that every line reaches exactly one site, and prints the INL that a 1 % linear gradient along each axis adds to that map, together with the extracted coupling to vbp. signoff/loud.toml gives unit_array its layout key with capacitance only, so every bench of the whole circuit simulates the extracted array. The plot is drawn by scripts/plot_layout.py from the built GDS.

## The unit-element ratio

Every unit current is a copy of a reference current that the V-to-I generator forces through one res_high_po segment, and the load is 17 such segments in parallel. The reference device is 14 unit sources in parallel and (17 + g)/32 of a unit from the gain trim, so the output of code n with start trim t and gain trim g is

    V(n, t, g) = (112 + t + n) * Vref * 480 / (255 * (465 + g))

which is (112 + t + n) * Vref / 255 at the nominal g = 15, because 15 * 17 = 255. The span is Vref to first order, whatever the sheet resistance, the temperature or the transistor corner. The gain trim's fractions come from two unit sources into a divider of 64 identical devices, each 1/32 of a unit, so their ratio to a unit tracks as well; 17 of them feed the reference always, groups of 1, 2, 4, 8 and 16 are steered into the reference or to vss by gtrim[4:0], and the rest go to vss (the note "Gain trim: the steering switch and the .dc steps of gtrim"). The gain trim covers 3.2 % either side of the nominal span, the spread that a sensor maker calibrates in production.

## Operation

While run is low the logic holds code 0 and the output rests at the start level. With run high each rising clk edge advances the count by one and exactly one more ramp unit turns on. The count stops at 255. When run falls, code 0 is loaded on the next edge and the output retraces to the start. The logic then holds code 0 for four clocks whatever run does, because the retrace takes 175 ns to 219 ns (ff_hot to ss_cold, in the CI run). rst_n clears the logic asynchronously and is released through a two-stage synchroniser, after which the same hold applies.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | analog, 1.71 V to 1.89 V |
| dvdd | supply | logic, 1.71 V to 1.89 V |
| vref | input | 0.6 V reference, sets the span |
| out | output | ramp, drives the column ladder (at least the full 8 pF ladder) |
| clk | input | 10 MHz |
| rst_n | input | asynchronous reset, low active |
| run | input | synchronous to clk, high while a ramp runs |
| trim[4:0] | input | start trim, 16 nominal, one LSB a code |
| gtrim[4:0] | input | gain trim, 15 nominal, about 0.21 % of the span a code, the span falling as the code rises |
| code[7:0] | output | Gray-coded count, from the same register stage as unit_on |

unit_on[k] is high exactly when the count is above k. The array's placement alone maps k to a physical site. code[7:0] is Gray coded straight from its own flops, because each column memory latches it at its own comparator's instant, and a binary carry could leave a memory far from either neighbouring code.

The gain and then the start are trimmed once at final test by successive approximations on gtrim[4:0] and trim[4:0] at 27 C, written out for a production tester in the document "Trim procedure". The datasheet, "LOUD ramp generator", gives the pins, the operating conditions, every row with its worst figure and the main curves.

## Logic

loud_logic is checked by three benches of its own, each outside the analog corners.

| Bench | What it runs | Figure |
|---|---|---|
| logic | benches/logic/loud_logic_tb.sv in Icarus: a reference model in the testbench, directed sequences (run raised at each clock of the hold, run falling and rst_n pulsed mid-ramp, at 255 and in the hold) and a fixed-seed random run and rst_n sequence, 45,301 clocks and 207,064 checks in the CI run | failures of any check: unit_on equals count > k for every k, popcount equals the decoded code, one code bit changes a step, the stop at 255, four clocks of code 0 before every ramp |
| reset | benches/logic/reset_tb.sv in Icarus on the RTL and on the routed netlist with the kit's functional cell models, from X flops, rst_n held long or pulsed, run X only while rst_n is low and then held at 0 or 1 | unknown output bits on every clock for 300 clocks after the release |
| flow | the kit's OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc), then OpenSTA on the routed netlist with its parasitics at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, one corner at a time, with a 5 % derate | violations after routing, worst setup and hold slack, routed area, and the routed logic's power with its clock tree |

The flow's set-up and the traps met on the way are in the note "Logic through the OpenROAD flow". The reset bench runs the flow again in its own folder, because benches share no results.

## Model

loud/model.py models the far-end level of every code as the transfer function above with each unit's current error, the units' output resistance, the load's voltage coefficient, the reference loop's offset and the buffer's offset and gain against the level, and the output noise as the sum of its parts. It also holds the gain trim's term and the errors of its two sources and 64 divider devices, whose sigma the bench measures on 32 gain_trim blocks of a mismatch sample, and predicts the gain trim's range and steps. The model bench takes every parameter from block simulations that it runs itself at the corner on the kit's devices and the extracted array, runs its own static sweep of the whole circuit without mismatch, and prints the agreement of the two INLs over every code and the yield of 1000 instances with unit and buffer mismatch. How each parameter is extracted is in the note "Model of errors and noise".

## Set-up and use

Two commands set up a fresh machine and run everything:

    make ramp     # the whole ramp at typical; writes doc/plots/ramp_far_end.png
    make test     # the tests, then signoff run on every configuration in signoff/

Both install the Python packages of requirements.txt, build the logic from source (Icarus Verilog, and Yosys for the power estimate) and draw the array (`make layout`, Magic). They need ngspice with d_cosim and Icarus support, Yosys, OpenSTA, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Magic, Netgen, KLayout, the SKY130 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification from the project's benches, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which also lists the parts not built yet. CI runs `.ci/run`, which installs what is missing and runs `make test`. After `make test`, `make plots` draws the datasheet's curves from that run (SPEC=build/signoff/loud/spec), with a sweep of every trim code on the trim bench's decks.

## Benches

Every row of the specification has its bench in signoff/loud.toml. Every analog bench there runs the whole circuit: loud_ramp with its column load, vref through 100 ohm, the code and trim pins through a real source impedance, and the extracted array. The logic, reset and flow benches run the logic alone, and signoff/unit_array.toml holds the array's own benches.

Static levels are DC solutions. The static bench is one .dc sweep of a code source over the 256 codes, the ramp bench takes the settled level of each code from the same sweep, the model bench compares its model with such a sweep, the gain bench takes the gain register over its 32 codes at code 0, the code up to 255 one code a point, and the register back over its codes at code 255, all in one .dc sweep, the trim bench reads its gain trials from the same sweep and its start trials from a .dc sweep of the trim register, and the array bench sweeps its 33 codes. The gain register moves the one pin that changes between two codes in eighth steps, because whole steps of a gtrim pin fell into gmin stepping at a third of the codes, and one sweep in place of one at each code leaves only its operating point and the point after it in gmin stepping (the note "Gain trim: the steering switch and the .dc steps of gtrim"). The cell bench holds one unit at the top code with trim 31 and gain code 0 on vtoi's own vbp_array and vcp and prints the margins of its source and cascode (the note "vcp re-split"). The kit runs in ngspice's HSPICE-compatible mode, in which a .dc sweep solves every point afresh; each of these decks therefore holds one adc_bridge that nothing reads, which makes every point start by Newton from the point before, and sets maxord to 1. The .dc levels agree with a separate `.op` at codes 0, 127, 128 and 255 to the printed digit (the note "Static code sweep: gmin stepping at every code").

The ramp is one transient from reset through the retrace, the hold and 20 steps of a second ramp, with the logic in Icarus through d_cosim. Its clock is an XSPICE d_osc that feeds the logic directly, with no analog clock node, so the transient takes about 50 time points a clock (the note "Ramp bench: a digital clock"). Every bench is bounded by counts of points and iterations, and its minutes key is at least three times its CPU in the CI run.

Runs and times of every bench in the CI run, from `python3 scripts/bench_times.py` on its two spec folders. CPU is the cpu_minutes that a command bench prints for its simulations; the deck benches print none, so their column shows a dash. Wall time runs from the first to the last file that a run wrote, beside the other runs.

| Bench | Runs | CPU-minutes, printed | Wall minutes, all runs | Longest run, wall minutes |
|---|---|---|---|---|
| loud cell | 3 | - | 0.4 | 0.2 |
| loud flow | 1 | 3.9 | 2.6 | 2.6 |
| loud gain | 18 | 41.8 | 41.9 | 3.1 |
| loud logic | 1 | - | 0.1 | 0.1 |
| loud model | 1 | 5.2 | 2.8 | 2.8 |
| loud noise | 3 | - | 7.6 | 2.8 |
| loud ramp | 3 | 63.5 | 60.5 | 20.4 |
| loud reset | 1 | - | 2.7 | 2.7 |
| loud stab_buffer | 3 | - | 7.6 | 2.7 |
| loud stab_vtoi | 3 | - | 7.2 | 2.5 |
| loud startup | 3 | - | 4.3 | 1.6 |
| loud static | 11 | 16.9 | 17.5 | 2.2 |
| loud trim | 15 | 81.3 | 81.4 | 7.2 |
| loud vtoi | 3 | - | 0.7 | 0.3 |
| unit_array array | 3 | 3.3 | 6.1 | 2.6 |
| unit_array array_map | 1 | - | 0.8 | 0.8 |

The command benches printed 216.0 CPU-minutes in all.

`.ci/run` prints the CPU of `make test` and of every process that it ran at its end (scripts/cpu_total.py): 302.6 CPU-minutes in 79.4 minutes of wall time in the CI run. The whole circuit's spec check took 2904 s and its faults 1830 s; the array's configuration ran beside it with one job and ended first. Each whole-circuit simulation holds about 1.8 GB, so signoff runs the whole circuit with five jobs. The ramp and the model start first, in the order of the locked rows, and the ramp's three runs (about 20 minutes of wall time each) and the trim bench's fifteen set the length of the spec check. The planted fault gtrim_bits_swapped simulates gain_trim_steps alone, the gain bench's 15 mismatch runs, which the process list showed running one at a time, about 30 minutes, which sets the length of the faults check. Against the CI run of commit d83b2b1 (38.3 minutes, 177.4 CPU-minutes) CI grew by 41.1 minutes and 125.2 CPU-minutes, more than the gain bench's 41.8 CPU-minutes and 41.9 minutes of wall time over its runs that the gain trim's issue allows: the gain trim added the gain bench, about 30 minutes of wall time in its fault, the trim bench's gain sweep (the trim bench went from 34.3 to 81.3 CPU-minutes), the cell bench and the model's gain term. The CPU total is over the 220 CPU-minutes that "LOUD architecture" (Simulation cost) allows with both the gain trim and the 20 MHz step, so that a 2-core machine ends CI within 120 minutes, before the 20 MHz step is built, and the wall time is over its 45 minutes on 8 cores and the specification's aim of 30; all three stand in the ci_time row of the pending list.
## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block; unit_array and loud_ramp are generated by scripts/ |
| layout/ | the Magic script that draws unit_array |
| rtl/ | loud_logic and its d_cosim wrapper |
| benches/ | ngspice decks, generated bench parts, and the logic's testbenches |
| flow/ | the set-up of the kit's OpenROAD flow for loud_logic |
| loud/ | measurements, bench scripts, the model and the trim search |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the trim procedure, the design review table, the plots and notes on design failures met on the way |
