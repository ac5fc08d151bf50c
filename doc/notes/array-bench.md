# Array bench

The array bench judges the drawn unit_array on its own, without the buffer and the column load. It runs as the command bench `array` of signoff/unit_array.toml (loud/bench_array.py), once at each corner, on the flat extracted netlist that signoff hands it.

## Bias and drive

The array is biased as in the whole circuit. The vtoi block itself (cells/vtoi.spice with miller_amp and 15 schematic unit cells as its reference) is fed from a 0.6 V bench reference through 100 ohm, and its rbias sits on the reference segment of matched_resistors, whose 17 load segments carry out. The gate line vbp therefore reaches the array through vtoi's own 100 kohm res_high_po and MOS decoupling, and vcp comes from vtoi's cascode branch. dump is tied to vss and the trim pins hold code 16 through 1 kohm. Each unit_on line is driven through 200 ohm by benches/parts/code_drive.spice and carries the 20 fF estimated for the output register's wire outside the array.

The codes 0, 8, ..., 248 and 255 run as one staircase (the staircase deck that the static bench uses), each held 300 ns from an operating point at code 0, and each level is sampled 10 ns before the end of its hold. The INL is the end-point INL of those 33 levels in LSB of the end-point fit, so a code's ideal level lies on the line through codes 0 and 255.

## Drawn site map

Before it simulates, the bench reads the site map back from the extracted netlist (loud/sitemap.py). signoff flattens the layout before Magic extracts it and then gives each net the schematic's name, so the layout's instance names (site_ROW_COL) never reach the netlist, and a net inside a ramp site is named after the schematic instance that LVS matched to it, which says nothing about where it stands. The position survives elsewhere. Magic names an unlabelled node after a corner of its first tile, in units of 5 nm (a_35575_42958), and with resistance extraction the pieces of a net keep that name after the schematic's (xramp17_on__a_35575_42958t0).

The bench therefore follows the circuit. A unit_on line drives an inverter, whose output steers a switch into a node that a cascode on vcp feeds, and the unit source on vbp under that cascode stands at the site. The 400 unit sources are placed on a grid of 25 rows and 16 columns by the positions of their drain nodes, and a line's site is the grid place of the source it reaches. Every line from unit_on0 to unit_on254 must reach exactly one site and no site may hang on two lines, or the bench exits with an error. The map needs extraction with resistance, because with capacitance only no node carries its position, and the bench then fails. On the drawn array at commit 3400d60 the map read back equals the layout script's own table at all 255 lines.

From the map the bench prints the INL that a 1 % unit-current gradient would add:

| Figure | Gradient | Row |
|---|---|---|
| array.gradient_x_inl_lsb | linear, 1 % from column 0 to column 15 | array_gradient_x, at most 0.1 LSB |
| array.gradient_y_inl_lsb | linear, 1 % from row 0 to row 24 | array_gradient_y, at most 0.1 LSB |
| array.bowl_inl_lsb | 1 % from the centre to a corner, square of the distance in site pitches | printed only |
| array.vbp_coupling_ff | sum of every coupling capacitor between a piece of any unit_on or trim line and a piece of vbp | array_coupling, at most 2.5 fF |

array.vcp_coupling_ff, the same sum to vcp, is printed beside it. A plain row order over 16 rows of 16 adds 0.34 LSB under the linear gradient, which the tests work out by hand.

The schematic of unit_array has no site map, so the bench fails on it. While the array was not drawn, the bench was run on the schematic with `--levels-only`, which leaves out the map, from a scratch configuration equal to signoff/unit_array.toml without its own rows:

    signoff sim build/schematic/unit_array.toml array --corner tt

## Results

| Netlist | Corner | INL (LSB) | Worst code | Span (mV) | CPU (min) |
|---|---|---|---|---|---|
| schematic | tt | 0.0261 | 144 | 599.80 | 4.3 |
| schematic | ss_cold | 0.0382 | 176 | 599.74 | 4.7 |
| schematic | ff_hot | 0.0175 | 144 | 599.85 | 4.3 |

CPU is the bench's own cpu_minutes, the CPU of its one ngspice run. On the schematic at tt the level of every code moves by less than 0.004 LSB over the last 140 ns of its hold, and vbp moves by 0.018 mV over the whole staircase.

The map figures of the drawn array (layout commit 3400d60, extracted with resistance by `signoff extract signoff/unit_array.toml`, read by loud/sitemap.py) do not depend on the corner:

| Figure | Value | Limit |
|---|---|---|
| array.gradient_x_inl_lsb | 0.0073 | at most 0.1 |
| array.gradient_y_inl_lsb | 0.0054 | at most 0.1 |
| array.bowl_inl_lsb | 0.036 | none |
| array.vbp_coupling_ff | 22.3 | at most 2.5 |
| array.vcp_coupling_ff | 12.9 | none |

## Coupling to vbp over its limit

The unit_on and trim lines couple 22.3 fF to vbp in the drawn array, nine times the 2.5 fF allowed. The unit_on lines give 19.6 fF of it, from 0.05 fF to 0.10 fF a line (median 0.08 fF) in four capacitors each, and the trim lines 2.7 fF. Where along each line the coupling lies, in the cell or in its column's channel, has not been traced yet, and the fix belongs to the layout once it has. Each cell's inverted node (the inner net on) couples another 64 fF in total, which moves the opposite way when the lines switch, so the net kick at the retrace is smaller than either sum, but the row counts the lines alone.

## Extracted run too slow as it stands

One run on the extracted array with resistance was started at tt (`signoff sim --out build/extracted_tt signoff/unit_array.toml array --corner tt`) and stopped after 14.3 CPU-minutes. By then it had reached 615 ns of the 9.9 us staircase, against 4.3 CPU-minutes for the whole staircase on the schematic, so a full corner would take more than three CPU-hours. The extracted unit_array holds 3,888 transistors, 147,534 resistors and 56,512 capacitors on about 24,000 nets, against about 18,000 unknowns for the schematic array. The time points, iterations and unknowns of the run were not read, because ngspice prints its statistics only when a run ends. A shorter staircase of the first few codes, run to its end, will give them, and the bench is not changed until then.
