# Array bench

The array bench judges the drawn unit_array on its own, without the buffer and the column load. It runs as the command bench `array` of signoff/unit_array.toml (loud/bench_array.py), once at each corner, on the flat extracted netlist that signoff hands it.

## Bias and drive

The gate line vbp reaches the array through vtoi's own 100 kohm res_high_po and MOS decoupling, but the amplifier loop of vtoi is left out. Its 15 reference unit cells (schematic) are diode-connected, with out on their own gate line, and a bench current source (an F source) sinks from that line the current that 0.6 V drives through a reference segment of a second matched_resistors instance, which is the current vtoi forces at the same corner less the amplifier's offset. vcp comes from a copy of vtoi's fixed bias and cascode branch. The bias is benches/parts/array_bias.spice. The load segments of matched_resistors carry out, dump is tied to vss and the trim pins hold code 16 through 1 kohm. Each unit_on line is driven through 200 ohm by benches/parts/code_drive.spice and carries the 20 fF estimated for the output register's wire outside the array.

The codes 0, 8, ..., 248 and 255 run as one .dc sweep of a bench step source, so each code's operating point starts from the previous one's. The INL is the end-point INL of those 33 levels in LSB of the end-point fit.

## Why the transient staircase was slow

Two short decks, each an operating point at code 0 and then a 150 ns transient with one step to code 8 at 50 ns, were run to their end with `rusage all` at tt, one on the extracted array with resistance (layout commit 3400d60) and one on the schematic array. Both used vtoi with its loop, as the bench did then.

| Figure | Extracted, rc | Schematic |
|---|---|---|
| circuit equations | 44,727 | 19,161 |
| matrix non-zeros before factoring | 559,840 | 112,270 |
| fill-in non-zeros | 3,150,386 | 9,538 |
| time points accepted / rejected | 118 / 32 | 126 / 39 |
| iterations, all / transient | 925 / 536 | 1,258 / 631 |
| matrix load time (s) | 55.7 | 14.1 |
| matrix factor time (s) | 699.0 | 1.5 |
| matrix solve time (s) | 8.2 | 0.4 |
| total analysis time (s) | 773 | 17.5 |

The time step is not the cost: both runs take about the same points and iterations. On the extracted netlist KLU's factor fills in 3.15 million entries, and each factor takes about 0.76 s against 1.2 ms on the schematic, so the factor is 90 % of the run. A capacitance-only extraction was not run.

## Choice of method

A .dc sweep of the 33 codes was tried on the schematic with vtoi's loop and with the loop-free bias. With the loop it took 20,694 iterations and 314 s, because it falls into gmin stepping, and with the loop-free bias 2,500 iterations and 42 s. The two agree within 0.00005 LSB at every code, so the loop does not move the INL. The bench therefore runs the .dc sweep on the loop-free bias. On the schematic at tt it takes 0.90 CPU-minutes and gives 0.0073 LSB, worst at code 144.

On the extracted array with resistance the same sweep is still too slow. The operating point at code 0 took about 9 CPU-minutes and each further code about 2 CPU-minutes, because each iteration still costs one factor of the filled matrix, so a corner would take about 75 CPU-minutes against the 20 allowed. A capacitor adds non-zeros to the matrix even where it stamps nothing, as in a .dc, so the same sweep was run on a copy of the extracted netlist without its capacitors. Its operating point took about 3 CPU-minutes and each further code about 1.3 CPU-minutes, about 45 CPU-minutes a corner, still above the 20 allowed. That run was stopped at code 80, and the bench does not drop the capacitors yet.

In a .dc the resistance of a net that carries no current does not change the levels, and vss (35,897 resistors), vbp (8,977) and vcp (8,084) carry only leakage, while vdd (80,493), out and dump (1,271 each) carry the unit currents. A fresh operating point at each code was also tried on the schematic and took about 5 s a code against 1.3 s in the sweep, so it was not carried further.

## Reduction for operating points

The bench now sweeps a copy of the extracted array reduced for the .dc by loud/dcreduce.py. The nets on the unit current's path keep their resistors: vdd, out and dump, and the source and cascode nodes of each unit, found by following transistor channels from every source whose gate is on vbp up to the array's ports. Every other net (vss, vbp, vcp, the unit_on and trim lines and each cell's driver nodes) carries no channel current in a .dc, so its pieces become one node. On the kept nets a piece that holds no pin is removed exactly where it dangles, sits in series between two resistors or joins resistors in parallel. The capacitors and the transistors with every pin on one net (the 688 dummies of the ring) are left out.

On the netlist of the drawn array extracted with resistance (`signoff sim signoff/unit_array.toml array_map --corner tt`, 2026-12-23), the reduction read 170,358 resistors, 53,063 capacitors and 3,888 transistors and wrote 107,237 resistors and 3,200 transistors, in about a second. vdd keeps 103,064 resistors on 8,490 pieces, because its extracted mesh is dense (about 12 resistors a node) and only 3,824 of its pieces hold no pin. The figures of ngspice's `rusage all` at tt, the bench's deck with rshunt=1e12, are:

| Figure | Extracted, full | Reduced |
|---|---|---|
| circuit equations | 45,128 | 30,213 |
| fill-in non-zeros | 3,999,449 | 313,586 |
| iterations, operating point and two codes | 880 | 629 |
| factor time (s) | 825.9 | 10.0 |
| analysis time (s) | 891.6 | 34.1 |
| whole sweep of 33 codes, CPU (min) | about 75, from its first codes | 4.4 |

The fill-in falls by a factor of 13, and a factor takes about 16 ms instead of 0.94 s. Most of the sweep's points still fall back to gmin stepping, which costs about 130 iterations a code.

The two netlists were compared at codes 0, 8 and 16 in the same .dc. The reduced one reads 60.8 uV, 64.6 uV and 68.4 uV lower at the output, a gain error of 2.03e-4 at every code, with V(vbp) 32 uV higher. The cause is rshunt, not the reduction: 1 Tohm from each of the 648 pieces of vbp in the full netlist draws 0.31 nA through vtoi's 100 kohm filter, which lowers vbp by 31 uV. In the reduced netlist vbp is one node and the shunt moves it by 0.8 uV (the same deck without rshunt). A gain error leaves the end-point INL as it is. The same operating point on the full netlist without rshunt was stopped after 49 CPU-minutes in gmin stepping, so the two netlists were not compared without the shunt.

## False operating point at ss_cold

The first run of the reduced sweep at ss_cold printed an INL of 108 LSB. Its operating point had converged, without gmin stepping, with vbias and vbp at about -144.9 kV. There the unit sources are fully on and the cascodes alone set the currents, so the output levels looked plausible (225.6 mV at code 0), and no model clamps a gate line. At code 112 a gmin step moved the sweep onto the right solution (vbp at 0.3607 V) and at code 208 back. A .nodeset of 0.5 V on vbias and vbp starts the operating point near the bias and gives vbp 0.3607 V at code 0, and the bench now fails when out or vbp leaves the supply at any code.

## Extracted results

`signoff sim --out build/array_corners signoff/unit_array.toml array --corner tt,ss_cold,ff_hot -j 3`, 2026-12-23 from 22:43 UTC, on the drawn array extracted with resistance, with the reduction and the node set:

| Corner | INL (LSB) | Worst code | Span (mV) | Start (mV) | CPU (min) |
|---|---|---|---|---|---|
| tt | 0.0120 | 152 | 596.92 | 299.68 | 6.5 |
| ss_cold | 0.0146 | 152 | 596.96 | 299.70 | 11.3 |
| ff_hot | 0.0102 | 128 | 596.99 | 299.71 | 1.6 |

The CPU includes the load of other simulations on the machine; alone, the tt sweep took 4.4 minutes. Against the schematic's 0.0073 LSB at tt, the drawn array adds about 0.005 LSB, a bow with its peak near the middle code, as the output resistance and the IR drop of vdd and out would give. The span is about 3 mV below the whole circuit's 599.76 mV at tt. The bench's bias has no amplifier loop, and the difference was not traced.

The .dc levels do not agree with the transient staircase within 0.01 LSB. On the schematic at tt the staircase, held 300 ns a code, gave 0.0261 LSB worst at code 144 and the sweep gives 0.0073 LSB. Since the sweep with vtoi's loop agrees with the loop-free one, the difference lies in the staircase itself, most likely a tail that has not settled after 300 ns, and it has not been traced.

## Time-out at ss_cold in CI

In the CI run on a clean clone of commit 9fb68da (2026-12-24, 00:11 to 01:15 UTC), the array bench at ss_cold was stopped at its 15-minute limit with 28 of its 33 points done, while eleven simulations shared the eight cores; tt and ff_hot finished. Alone, the same corner had taken 11.3 CPU-minutes. The logs show where the time goes: at 22 of the 33 points at tt, and at every point at ss_cold, Newton's method does not converge from the previous point within ngspice's 50 iterations (itl2), and the point falls back to dynamic gmin stepping.

Three changes to the sweep were tried on the ss_cold deck, each a hand run of one ngspice:

| Try | Where | Points with gmin stepping | Kept |
|---|---|---|---|
| itl2 = 200 | the CI run's decks in /tmp/arr_exp, without the bench's .spiceinit | the operating point only at ss_cold; at tt the operating point and one point, analysis 139 s against 517 s in the CI run, out within 0.03 uV | no: the run lacked ngbehavior=hsa |
| itl2 = 200 | `signoff sim --out build/array_check signoff/unit_array.toml array --corner ss_cold`, with the bench's .spiceinit | 17 of the first 17, 9.5 CPU-minutes by then; stopped | no |
| itl2 = 500 | the same deck by hand, with the .spiceinit | 2 of the first 3; stopped | no |
| one unit a point (vstep in steps of 1/8) | the same deck by hand, with the .spiceinit | 7 of the first 8; stopped | no |

So with the bench's own settings (ngbehavior=hsa, as every deck of the project runs), neither a limit of 200 or 500 iterations nor a step of one unit let Newton's method converge directly at the points that were run, while without them a limit of 200 did. Why the compatibility mode changes the convergence of this deck was not traced; the levels of the two modes agree within 0.03 uV at tt. The sweep is unchanged, and the array bench's time-out in signoff/unit_array.toml goes from 15 to 30 minutes, about twice what ss_cold takes with a share of a core in CI.

## Drawn site map

Before it simulates, the bench reads the site map back from the extracted netlist (loud/sitemap.py). signoff flattens the layout before Magic extracts it and then gives each net the schematic's name, so the layout's instance names (site_ROW_COL) never reach the netlist, and a net inside a ramp site is named after the schematic instance that LVS matched to it, which says nothing about where it stands. The position survives elsewhere. Magic names an unlabelled node after a corner of its first tile, in units of 5 nm (a_35575_42958), and with resistance extraction the pieces of a net keep that name after the schematic's (xramp17_on__a_35575_42958t0).

The bench therefore follows the circuit. A unit_on line drives an inverter, whose output steers a switch into a node that a cascode on vcp feeds, and the unit source on vbp under that cascode stands at the site. The 400 unit sources are placed on a grid of 25 rows and 16 columns by the positions of their drain nodes, and a line's site is the grid place of the source it reaches. Every line from unit_on0 to unit_on254 must reach exactly one site and no site may hang on two lines, or the bench exits with an error. The map needs extraction with resistance, because with capacitance only no node carries its position, and the bench then fails. On the drawn array at commit 3400d60 the map read back equals the layout script's own table at all 255 lines.

From the map the bench prints the INL that a 1 % unit-current gradient would add:

| Figure | Gradient | Row |
|---|---|---|
| array_map.gradient_x_inl_lsb | linear, 1 % from column 0 to column 15 | array_gradient_x, at most 0.1 LSB |
| array_map.gradient_y_inl_lsb | linear, 1 % from row 0 to row 24 | array_gradient_y, at most 0.1 LSB |
| array_map.bowl_inl_lsb | 1 % from the centre to a corner, square of the distance in site pitches | printed only |
| array_map.vbp_coupling_ff | sum of every coupling capacitor between a piece of any unit_on or trim line and a piece of vbp | array_coupling, at most 2.5 fF |

array_map.vcp_coupling_ff, the same sum to vcp, and array_map.out_vbp_coupling_ff, the sum between out and vbp, are printed beside it. A plain row order over 16 rows of 16 adds 0.34 LSB under the linear gradient, which the tests work out by hand.

The map is read from the netlist alone and takes seconds, so it runs as a bench of its own, `array_map` (`python3 -m loud.bench_array --map`), and the rows on the map and the coupling are judged from it. The schematic of unit_array has no site map, so array_map fails on it, while the INL bench `array` runs on either netlist.

## Results

| Netlist | Corner | INL (LSB) | Worst code | Span (mV) | CPU (min) |
|---|---|---|---|---|---|
| schematic, staircase | tt | 0.0261 | 144 | 599.80 | 4.3 |
| schematic, .dc sweep | tt | 0.0073 | 144 | 599.96 | 0.90 |
| schematic, staircase | ss_cold | 0.0382 | 176 | 599.74 | 4.7 |
| schematic, staircase | ff_hot | 0.0175 | 144 | 599.85 | 4.3 |

CPU is the bench's own cpu_minutes, the CPU of its one ngspice run. The staircase rows are from the earlier transient bench. On the schematic at tt the level of every code moves by less than 0.004 LSB over the last 140 ns of its hold, and vbp moves by 0.018 mV over the whole staircase.

The map figures of the drawn array (layout commit 3400d60, extracted with resistance by `signoff extract signoff/unit_array.toml`, read by loud/sitemap.py) do not depend on the corner:

| Figure | Value | Limit |
|---|---|---|
| array.gradient_x_inl_lsb | 0.0073 | at most 0.1 |
| array.gradient_y_inl_lsb | 0.0054 | at most 0.1 |
| array.bowl_inl_lsb | 0.036 | none |
| array.vbp_coupling_ff | 22.3 | at most 2.5 |
| array.vcp_coupling_ff | 12.9 | none |

## Coupling to vbp before the shield

At commit 3400d60 the unit_on and trim lines coupled 22.3 fF to vbp in the drawn array, nine times the 2.5 fF allowed. The unit_on lines give 19.6 fF of it, from 0.05 fF to 0.10 fF a line (median 0.08 fF) in four capacitors each, and the trim lines 2.7 fF. Where along each line the coupling lies, in the cell or in its column's channel, has not been traced yet, and the fix belongs to the layout once it has. Each cell's inverted node (the inner net on) couples another 64 fF in total, which moves the opposite way when the lines switch, so the net kick at the retrace is smaller than either sum, but the row counts the lines alone. The shield of commit 79bcb2f brings the sum to 1.24 fF.

## Drawn array after the vbp shield

With the layout branch merged (commit 79bcb2f, which shields unit_on from vbp), `signoff sim --out build/extracted_new signoff/unit_array.toml array --corner tt` extracted the array, and the map figures below were read from that netlist with the bench's own drawn_map. Its .dc sweep was stopped after a minute, because at the rate above it would have run past the bench's 30 minutes, so no row of unit_array has a value from a bench run at any corner.

| Figure | Commit 3400d60 | Commit 79bcb2f | Limit |
|---|---|---|---|
| array.gradient_x_inl_lsb | 0.0073 | 0.0073 | at most 0.1 |
| array.gradient_y_inl_lsb | 0.0054 | 0.0054 | at most 0.1 |
| array.bowl_inl_lsb | 0.036 | 0.036 | none |
| array.vbp_coupling_ff | 22.3 | 1.24 | at most 2.5 |
| array.vcp_coupling_ff | 12.9 | 2.93 | none |
| array.out_vbp_coupling_ff | 87.6 | 288.2 | none |

array.out_vbp_coupling_ff is the sum of every capacitor between a piece of out and a piece of vbp. It gates nothing, but it more than tripled with the shield.

## Extracted transient run, stopped

One run on the extracted array with resistance was started at tt (`signoff sim --out build/extracted_tt signoff/unit_array.toml array --corner tt`) and stopped after 14.3 CPU-minutes. By then it had reached 615 ns of the 9.9 us staircase, against 4.3 CPU-minutes for the whole staircase on the schematic, so a full corner would take more than three CPU-hours. The extracted unit_array holds 3,888 transistors, 147,534 resistors and 56,512 capacitors on about 24,000 nets, against about 18,000 unknowns for the schematic array. The time points, iterations and unknowns of the run were not read, because ngspice prints its statistics only when a run ends. The short runs in the section on why the staircase was slow give them.

## Drawn array after the out shield

With the out shield of the layout (its note, section on the out coupling), `signoff sim signoff/unit_array.toml array_map --corner tt` gave, on 2026-12-23:

| Figure | Value | Limit |
|---|---|---|
| array_map.gradient_x_inl_lsb | 0.0073 | at most 0.1 |
| array_map.gradient_y_inl_lsb | 0.0054 | at most 0.1 |
| array_map.bowl_inl_lsb | 0.036 | none |
| array_map.vbp_coupling_ff | 1.54 | at most 2.5 |
| array_map.vcp_coupling_ff | 2.93 | none |
| array_map.out_vbp_coupling_ff | 1.54 | none |

The planted layout fault (tests/faults/site_rows_in_order.patch, ramp rows filled in row order from the bottom) was applied to a copy and built with `make layout`, and the same bench gave 0.318 LSB for array_gradient_y and 0.021 LSB for array_gradient_x, so the row catches it.
