# Array bench

The array bench judges the drawn unit_array on its own, without the buffer and the column load. It runs as the command bench `array` of signoff/unit_array.toml (loud/bench_array.py), once at each corner, on the flat extracted netlist that signoff hands it.

The gate line vbp reaches the array through vtoi's own 100 kohm res_high_po and MOS decoupling, but the amplifier loop of vtoi is left out. Its 15 reference unit cells (schematic) are diode-connected, and a bench current source (an F source) sinks from their gate line the current that 0.6 V drives through a reference segment of a second matched_resistors instance, which is the current vtoi forces at the same corner less the amplifier's offset. vcp comes from a copy of vtoi's fixed bias and cascode branch (benches/parts/array_bias.spice). The load segments of matched_resistors carry out, dump is tied to vss and the trim pins hold code 16 through 1 kohm. Each unit_on line is driven through 200 ohm by benches/parts/code_drive.spice and carries the 20 fF estimated for the output register's wire. The codes 0, 8, ..., 248 and 255 run as one .dc sweep of a bench step source, so each code's operating point starts from the previous one's. The INL is the end-point INL of those 33 levels.

## Choice of method

The bench first ran a transient staircase. Two short decks, each an operating point at code 0 and a 150 ns transient with one step to code 8, were run to their end with `rusage all` at tt, with vtoi's loop, on the extracted array with resistance (layout commit 3400d60) and on the schematic array. Both took about the same time points (118 and 126 accepted) and iterations (925 and 1,258), but the extracted run took 773 s against 17.5 s. KLU's factor filled in 3,150,386 entries against 9,538, and each factor took about 0.76 s against 1.2 ms, 90 % of the run. A capacitance-only extraction was not run. One run of that bench on the extracted array at tt (`signoff sim --out build/extracted_tt signoff/unit_array.toml array --corner tt`) was stopped after 14.3 CPU-minutes at 615 ns of the 9.9 us staircase, so a corner would have taken more than three CPU-hours. On the schematic the staircase, held 300 ns a code, gave 0.0261 LSB at tt (code 144), 0.0382 LSB at ss_cold and 0.0175 LSB at ff_hot, in 4.3 to 4.7 CPU-minutes a corner.

A .dc sweep of the 33 codes on the schematic at tt took 20,694 iterations and 314 s with vtoi's loop, because it falls into gmin stepping, and 2,500 iterations and 42 s with the loop-free bias. The two agree within 0.00005 LSB at every code, so the bench sweeps on the loop-free bias. It gives 0.0073 LSB at tt, worst at code 144, in 0.90 CPU-minutes. The staircase's 0.0261 LSB therefore lies in the staircase itself, most likely a tail not settled after 300 ns, which was not traced. A fresh operating point at each code was also tried and took about 5 s a code against 1.3 s in the sweep.

On the extracted array with resistance each iteration of the sweep still costs one factor of the filled matrix. The operating point took about 9 CPU-minutes and each further code about 2, about 75 CPU-minutes a corner against the 20 allowed. A capacitor adds non-zeros even in a .dc, so a copy without capacitors was tried. It took about 3 CPU-minutes and then 1.3 a code, about 45 a corner, and was stopped at code 80.

## Reduction for operating points

The bench now sweeps a copy reduced by loud/dcreduce.py. The nets on the unit current's path keep their resistors: vdd, out and dump, and the source and cascode nodes of each unit, found by following transistor channels from every source whose gate is on vbp. Every other net carries no channel current in a .dc, so its pieces become one node. On the kept nets a piece that holds no pin is removed exactly where it dangles, sits in series or joins resistors in parallel. The capacitors and the 688 dummies with every pin on one net are left out.

On the array extracted by `signoff sim signoff/unit_array.toml array_map --corner tt` (2026-12-23), the reduction turned 170,358 resistors, 53,063 capacitors and 3,888 transistors into 107,237 resistors and 3,200 transistors in about a second. With ngspice's `rusage all` at tt and rshunt=1e12 the equations fell from 45,128 to 30,213, the fill-in from 3,999,449 to 313,586 and the factor time from 825.9 s to 10.0 s, and the whole sweep at tt took 4.4 CPU-minutes against about 75. Most points still fall back to gmin stepping. At codes 0, 8 and 16 the reduced netlist reads 60.8 uV to 68.4 uV lower, a gain error of 2.03e-4, which the end-point INL leaves as it is. The cause is rshunt, whose 1 Tohm from each of the 648 pieces of vbp in the full netlist lowers vbp by 31 uV through the 100 kohm filter. The full netlist without rshunt was stopped after 49 CPU-minutes in gmin stepping.

## False operating point at ss_cold

The first reduced sweep at ss_cold printed an INL of 108 LSB. Its operating point had converged with vbias and vbp at about -144.9 kV, where the unit sources are fully on and the cascodes alone set the currents, so the levels looked plausible. A .nodeset of 0.5 V on vbias and vbp gives vbp 0.3607 V at code 0, and the bench now fails when out or vbp leaves the supply at any code.

## Extracted results

`signoff sim --out build/array_corners signoff/unit_array.toml array --corner tt,ss_cold,ff_hot -j 3`, 2026-12-23 from 22:43 UTC, with the reduction and the node set:

| Corner | INL (LSB) | Worst code | Span (mV) | Start (mV) | CPU (min) |
|---|---|---|---|---|---|
| tt | 0.0120 | 152 | 596.92 | 299.68 | 6.5 |
| ss_cold | 0.0146 | 152 | 596.96 | 299.70 | 11.3 |
| ff_hot | 0.0102 | 128 | 596.99 | 299.71 | 1.6 |

The CPU includes the load of other simulations, and alone the tt sweep took 4.4 minutes. The drawn array adds about 0.005 LSB to the schematic's 0.0073 LSB, a bow peaking near the middle code. The span is about 3 mV below the whole circuit's 599.76 mV at tt, which was not traced.

## Time-out at ss_cold in CI

In the CI run on a clean clone of commit 9fb68da (2026-12-24, 00:11 to 01:15 UTC) the bench at ss_cold was stopped at its 15-minute limit with 28 of 33 points done, while eleven simulations shared the eight cores. tt and ff_hot finished, and alone the same corner had taken 11.3 CPU-minutes. At every point at ss_cold (22 of 33 at tt) Newton's method does not converge within itl2 (50) and falls back to dynamic gmin stepping. Three changes were tried on the ss_cold deck, one ngspice run each. With itl2 = 200 on the CI run's decks in /tmp/arr_exp, without the bench's .spiceinit, only the operating point fell back to gmin stepping at ss_cold, and at tt the operating point and one point (139 s of analysis against 517 s, out within 0.03 uV), but that run lacked ngbehavior=hsa. With the .spiceinit, itl2 = 200 (`signoff sim --out build/array_check signoff/unit_array.toml array --corner ss_cold`) still stepped at 17 of the first 17 points (9.5 CPU-minutes by then), itl2 = 500 at 2 of the first 3 and one unit a point at 7 of the first 8, and each was stopped.

Why ngbehavior=hsa, which every deck of the project runs, changes the convergence was not traced. The sweep is unchanged, and the bench's time-out goes from 15 to 30 minutes, about twice what ss_cold takes with a share of a core in CI.

## Drawn site map

The bench reads the site map back from the extracted netlist (loud/sitemap.py). The layout's instance names never reach the netlist, but with resistance extraction each piece keeps Magic's node name, a corner of its first tile in 5 nm units. The bench follows each unit_on line through its inverter and switch to the unit source under the cascode, places the 400 sources on a grid of 25 rows and 16 columns by their drain nodes, and exits with an error unless every line reaches exactly one site. At commit 3400d60 the map equals the layout script's table at all 255 lines. The bench `array_map` prints the INL that a 1 % linear gradient along each axis adds (rows array_gradient_x and array_gradient_y, at most 0.1 LSB), a 1 % bowl, and the coupling from every unit_on and trim line to vbp (array_coupling, at most 2.5 fF), to vcp, and from out to vbp. It fails on the schematic. A plain row order over 16 rows of 16 adds 0.34 LSB under the linear gradient, as the tests work out by hand.

At commit 3400d60 (extracted by `signoff extract signoff/unit_array.toml`) the map gave 0.0073 LSB along x, 0.0054 LSB along y and 0.036 LSB for the bowl, and the later shields left these unchanged. The lines coupled 22.3 fF to vbp, 19.6 fF of it from the unit_on lines (0.05 fF to 0.10 fF a line) and 2.7 fF from the trim lines, with 12.9 fF to vcp and 87.6 fF from out to vbp. The vbp shield of commit 79bcb2f (read from the netlist of `signoff sim --out build/extracted_new signoff/unit_array.toml array --corner tt`) changed these to 1.24 fF, 2.93 fF and 288.2 fF. With the out shield of the layout, `signoff sim signoff/unit_array.toml array_map --corner tt` gave 1.54 fF to vbp, 2.93 fF to vcp and 1.54 fF from out to vbp on 2026-12-23. The planted fault tests/faults/site_rows_in_order.patch (ramp rows filled in row order) gave 0.318 LSB for array_gradient_y and 0.021 LSB for array_gradient_x, so the row catches it.
