# LOUD ramp generator

LOUD is an 8-bit ramp generator for the single-slope column converters of an image sensor, on SKY130. On each rising edge of a 10 MHz clock its output steps up by one LSB, from 300 mV at code 0 to 900 mV at code 255, and it drives 320 column comparators (8 pF in a four-section RC ladder of 400 ohm). Every step settles within half an LSB at the far end of that ladder within 60 ns of its clock edge. The start of the ramp and its span each have a 5-bit production trim. The span is set by a ratio of unit elements, and its gain trim takes out the part-to-part spread of up to 3 % that a sensor maker calibrates in production.

A thermometric array of 255 current-steering units sums into a res_high_po load made of 17 unit segments in parallel, and a complementary-input folded-cascode buffer in unity gain drives the columns. A V-to-I loop forces Vref across one unit segment into a reference of 14 unit sources and (17 + g)/32 of a unit from the gain trim, so that the output of code n with start trim code t and gain trim code g is

    V(n, t, g) = (112 + t + n) * Vref * 480 / (255 * (465 + g))

which is (112 + t + n) * Vref / 255 at the nominal g = 15, independent of sheet resistance, temperature and transistor corner to first order. One LSB is Vref / 255, 2.353 mV with Vref = 0.6 V.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | analog supply, 1.71 V to 1.89 V |
| dvdd | supply | logic supply, 1.71 V to 1.89 V |
| vref | input | 0.6 V reference, sets the span; source impedance 100 ohm or less |
| out | output | ramp output, drives the column ladder |
| clk | input | 10 MHz clock |
| rst_n | input | asynchronous reset, active low, released through a two-stage synchroniser |
| run | input | synchronous to clk, high while a ramp runs |
| trim[4:0] | input | start trim, one LSB a code, 16 nominal |
| gtrim[4:0] | input | gain trim, about 0.21 % of the span a code, 15 nominal; the span falls as the code rises |
| code[7:0] | output | Gray-coded count, from the same register stage as the units |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd, dvdd | 1.71 | 1.8 | 1.89 | V |
| temperature | 0 | 27 | 85 | C |
| vref | | 0.6 | | V |
| clk | | 10 | | MHz |
| column load | 8 pF in 4 sections of 100 ohm and 2 pF | 8 pF in 4 sections of 100 ohm and 2 pF | | |

## Operation

While run is low the logic holds code 0 and the output rests at the start level. With run high each rising clk edge advances the count by one, and exactly one more unit turns on, so no row carry can glitch the output. The count stops at 255. When run falls, code 0 is loaded on the next edge and the output retraces to the start. The logic then holds code 0 for four clocks whatever run does, because the retrace takes up to 220 ns. After rst_n is released the same four-clock hold applies.

code[7:0] is Gray coded, so a column memory that latches it while it changes keeps one of the two neighbouring codes.

The buffer is compensated by the column load and is shown stable only with the full ladder attached; a lighter load, such as fewer columns or out alone on a probe, is outside the operating conditions.

The gain and then the start are trimmed once at final test by the procedure of the document "Trim procedure". Both trims are static and are set while the output rests at code 0; a reading after a change of gtrim waits 60 us for vbp_array.

## Characteristics

Each figure is the worst over the corners that its row names: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low), and over eight mismatch samples at tt where the row has them. "Extracted array" means the whole circuit on transistors with the drawn current-source array extracted with capacitance, and the other analog blocks as schematics with estimated wire loads.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| INL, static sweep at the far end | at most 0.5 LSB | 0.020 LSB | ff_hot | extracted array |
| INL under mismatch | at most 0.5 LSB | 0.149 LSB | tt, sample 3 | extracted array |
| DNL | at most 0.25 LSB | 0.00035 LSB | ff_hot | extracted array |
| DNL under mismatch | at most 0.25 LSB | 0.026 LSB | tt, sample 7 | extracted array |
| span before gain trim | 582 mV to 618 mV | 599.32 mV | ff_hot (599.55 mV at tt) | extracted array |
| span before gain trim under mismatch | 582 mV to 618 mV | 597.29 mV to 604.97 mV | tt, samples 1 and 8 | extracted array |
| settling at the far end, 60 ns after the edge | at most 0.5 LSB | 0.318 LSB | ff_hot, code 0 after the retrace (0.197 LSB at tt) | extracted array |
| step size against the mean step, whole ramp | at most 0.5 LSB | 0.023 LSB | ss_cold (0.0079 LSB at tt) | extracted array |
| total power over a full ramp, 1.8 V, 27 C | at most 2.2 mW | 1.628 mW | tt | extracted array, logic from synthesis |
| span after gain trim at 27 C | within 0.5 LSB of 600 mV | 0.316 LSB | ff_hot, sample 5 | extracted array |
| start after both trims at 27 C | within 1 LSB of 300 mV | 0.248 LSB | ff_hot, sample 2 | extracted array |
| start drift after trim, 0 C to 85 C (stretch) | at most 2 LSB | 0.048 LSB | ss_cold, sample 3 | extracted array |
| gain trim range, g = 0 and g = 31 against g = 15 | at least 3 % either side | 3.230 % | ss_cold | extracted array |
| gain trim step, every code | 0.1 % to 0.3 %, monotonic | 0.183 % to 0.258 % | ss_cold, samples 4 and 5 | extracted array |
| output noise at code 128, 1 kHz to 1 GHz | at most 0.47 mV rms | 0.133 mV | ff_hot | extracted array, .noise estimate |
| phase margin of the V-to-I loop | at least 45 deg | 77.1 deg | ss_cold | extracted array |
| phase margin of the buffer with the column ladder | at least 45 deg | 59.8 deg | ff_hot | extracted array |
| V-to-I loop error after a supply ramp with late vref | at most 1 % | 0.065 % | ff_hot | extracted array |
| model INL against transistor INL, every code | at most 0.2 LSB | 0.00008 LSB | tt | model and extracted array |
| model instances within 0.5 LSB INL, of 1000 (stretch) | at least 99 % | 100 % | tt | model |
| failures of the logic's self-checking bench | 0 | 0 | | RTL |
| unknown outputs after reset | 0 | 0 | | RTL and routed netlist |
| violations after routing | 0 | 0 | | routed logic |
| setup slack, 5 % derate | at least 0 ns | 8.31 ns | slow Liberty | routed logic |
| hold slack, 5 % derate | at least 0 ns | 0.093 ns | fast Liberty | routed logic |
| INL of the drawn array alone into its load | at most 0.5 LSB | 0.024 LSB | ff_hot | array extracted with resistance |
| margin of the unit's cascode, top code, trim 31, g = 0 | at least 100 mV | 166.3 mV | ss_cold | vtoi and one unit cell, schematics |

The total power is 1.486 mW of analog supply and 0.142 mW of logic, the latter from OpenSTA on the synthesised netlist with the ramp's switching activity. The routed logic with its clock tree and wires draws 0.226 mW with the same activity, which would make the total 1.712 mW, still 0.49 mW inside the limit. The retrace settles within half an LSB of the start in 178 ns to 218 ns (tt to ss_cold), inside the four-clock hold of 400 ns, but leaves a tail of about 2 us from the cascode bias vcp, which the 255 units kick as they switch off together: 200 ns after the retrace the start lies 0.22 LSB (tt) to 0.34 LSB (ff_hot) above its static level, and that tail sets the worst settling figure. The routed logic occupies 11,972 um2 of cells on a die of 160 um by 160 um, and the drawn array 342.0 um by 376.8 um.

Noise is an estimate from .noise of the circuit held at code 128, because ngspice has no periodic noise analysis.

## Curves

![INL and DNL against code](plots/inl_dnl.png)

INL and DNL of the static .dc sweep at the three corners, on the extracted array.

![far end of the ramp](plots/ramp_far_end.png)

The whole ramp with its retrace and the first steps of a second ramp, and four steps at mid-code with the band of half an LSB around each settled level, at tt.

![output noise density](plots/noise_density.png)

Output noise density at the far end at code 128.

![start against trim code](plots/start_trim.png)

Start at 27 C against the trim code, mismatch sample 1 at each corner.

![span against gain trim code](plots/gain_trim.png)

Span (code 255 less code 0) against the gain trim code at the three corners without mismatch, with the ideal 480 Vref / (465 + g), from the gain bench's sweeps.

![the model's INL](plots/model_inl.png)

The model's INL beside the transistors' at tt without mismatch, and the worst INL of each of the model's 1000 instances with unit and buffer mismatch at tt.

![the drawn array](plots/unit_array.png)

The drawn current-source array, 342.0 um by 376.8 um.

## Sources of the figures

The whole-circuit rows, the model's rows, the logic's rows and every curve but the layout come from one run of `.ci/run` on a clean clone of commit 55daba7 with an empty HOME (from 11:44 UTC on 2026-12-25), called the CI run below. The drawn array's own row comes from the same run's array configuration. The start against trim code is the trim bench's own sweep of the 32 codes at 27 C for mismatch sample 1 at each corner, and the span against gain trim code the gain bench's sweep at each corner without mismatch. The margin of the unit's cascode comes from the cell bench in the same run, and the wait after a change of gtrim from a transient run once outside CI (the document "Trim procedure"). Static levels, gain and trim trials and the model's comparison are .dc solutions of the whole circuit. `make plots` redraws every curve from such a run, and the layout plot is drawn by scripts/plot_layout.py from the built GDS.

Every figure of the whole circuit is on transistors with the drawn array extracted (capacitance only) and the other analog blocks as schematics with estimated wire loads. The model's figures come from parameters that its bench extracts from block simulations at the corner, and its INL is compared with the bench's own static sweep of the whole circuit. The logic's figures come from Icarus on the RTL and on the netlist routed by the kit's OpenROAD flow, and from OpenSTA on that netlist with its extracted parasitics.
