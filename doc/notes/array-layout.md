# Array layout

unit_array is drawn by layout/unit_array.tcl, a Magic script run in batch (`make layout`). It builds every transistor with the kit's device generators, paints the wiring, and writes build/layout/unit_array.gds with the .mag files and a site list for checks. The top cell holds 25 rows of 16 sites inside one ring of dummy sites, with its ports labelled on metal at the edges.

The ring of 27 rows by 18 columns and the buses take 342.0 um by 376.8 um (128,866 um2). Rows 0, 3, ..., 24 hold the 112 fixed units, the 31 trim units and one spare, and the other 16 rows hold the ramp. Units 2j and 2j+1 sit on sites point-symmetric about the centre, and the pairs alternate between near the centre and far from it, so a linear gradient cancels after every pair. The trim groups of 16 and 8 sit in rows 9 and 15, and the groups of 4, 2 and 1 in the centre row 12. Ramp lines leave at the nearer edge in their column's channel, and trim lines all leave at the bottom into one metal3 collector per group. The site map is the table at the top of the script, and the site of each ramp unit read back from the extracted netlist agrees with it for all 255 units.

## Unit cell

One site is 19.0 um wide and 13.4 um tall (254.6 um2). The source (4.1/8.2) and the cascode (6/1.5) sit side by side in the upper part of one n-well, the steering pair and the two hvt pull-ups below them, and the two NMOS drivers in the substrate at the bottom. Each site has its own substrate and n-well taps under the rails. The left 5.8 um of the site is the column channel. The dummy cell has the same devices and grid lines, with every PMOS terminal on vdd and every NMOS terminal on vss.

| Layer | Use |
|---|---|
| poly, li1 | gates, a vdd poly strip between the drivers' gates and the source's gate |
| met1 | device wiring, vss and vdd rails, the in stub under the channel, vdd floor under the channel and over the whole of the source's gate |
| met2 | vertical lines: vss, eleven unit_on or trim tracks, vdd, vdd, vbp, vdd, out, vdd, vcp, dump |
| met3 | vdd shield over the whole site, with holes for the vbp and vcp via stacks; out, dump and trim buses outside the array |
| met4 | horizontal vbp and vcp lines, one of each per row |

## Results

| Check | Result | CPU time |
|---|---|---|
| make layout | unit_array.gds and the .mag files | 2 s |
| DRC and LVS, `signoff run signoff/unit_array.toml --only drc,lvs` | DRC 0 errors in the KLayout deck and Magic's full rules; LVS 3200 devices and 266 ports match, the 608 dummy devices dropped as shorted | 84 s for both (36 s wall) |
| `signoff extract signoff/unit_array.toml unit_array` | build/extracted/unit_array.spice, 53,305 capacitors, 35.4 pF in all | 287 s |

The coupling below, before and after the out shield, sums the extracted coupling capacitors between two groups of nets, with each piece grouped by the name in front of its double underscore and every number in it replaced. After the shield the unit_on nets also couple 2.57 fF to vcp and the trim nets 0.36 fF.

```
grep '^C' build/extracted/unit_array.spice | awk '{a=$2; b=$3; sub(/__.*/,"",a); sub(/__.*/,"",b); gsub(/[0-9]+/,"N",a); gsub(/[0-9]+/,"N",b); if (a>b) {t=a; a=b; b=t}; s[a" "b]+=$4} END {for (k in s) printf "%s %.3f fF\n", k, s[k]*1e15}'
```

| Nets | Before | After |
|---|---|---|
| out to vbp | 288.2 fF | 1.54 fF |
| out to vcp | 253.3 fF | 3.30 fF |
| unit_on nets to vbp | 1.10 fF | 1.37 fF |
| trim nets to vbp | 0.14 fF | 0.17 fF |
| inner on nets of the ramp units to vbp | 27.2 fF | 26.2 fF |
| inner off nets of the ramp units to vbp | 26.6 fF | 20.8 fF |
| vbp to vdd | 4.88 pF | 5.59 pF |

## Design failures met

- The device generators move a transistor off its cell's origin by half a contact row (0.18 um for PMOS, 0.155 um for NMOS) when it has a gate contact on one side only, which left slivers of met1 beside the gate contacts. The script now shifts each device by that amount.
- The met3 islands of the vbp and vcp via stacks were too small (met3.6) and too close to the wide shield (met3.3d). The holes and islands were enlarged.
- The out switch's gate contact reached only by li1 was under the met1 minimum area, so it has a met1 pad.
- LVS first failed because cells/unit_array.spice does not hold unit_cell. The configuration lists cells/unit_cell.spice as a second schematic file of the array.
- The first extraction coupled 19.6 fF from the unit_on nets to vbp, about 0.08 fF a line. Magic's side halo is 8 um, so the pull-up's in gate saw the source's gate 1.6 um above it and the met4 vbp line through the open parts of the met3 shield, and every track saw the source gates of the sites it passed. The vbp column line moved away from the drivers, the met1 vdd floor and wall went under and beside the channel, a vdd poly strip went between the pull-up's gate and the source's gate, and the met3 shield now covers the whole site.
- The first extraction with that shield still coupled 288 fF from out to vbp and 253 fF from out to vcp, about 0.6 fF in each of the 486 sites, dummies included. A unit cell extracted on its own (Magic, `extract all` and `ext2spice cthresh 0` on unit_cell) gave 0.62 fF, most of it from the met2 out line 1.2 um beside vbp and 1.0 um beside vcp. A vdd line on met2 between vbp and out and another between out and vcp, each tied to the shield, brought the cell to 0.026 fF. Trial cells with the out line cut short put the rest in the band of the source's gate contact, 0.02 um from the out line. The source moved 0.3 um to the left so that its gate ends under the vdd line, the out line narrowed to 0.35 um and moved right, and the vdd floor now covers the whole gate. The cell then gave 0.0032 fF and the whole array 1.54 fF.
- With the floor reaching the source's drain and the vbp tap, Magic's met1.3b and KLayout's m1.3ab (0.28 um from metal1 wider than 3 um) failed. The floor stops 0.28 um short of both.
