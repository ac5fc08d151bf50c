# Array layout

unit_array is drawn by layout/unit_array.tcl, a Magic script run in batch (`make layout`). It builds
every transistor with the kit's device generators, paints the wiring, and writes
build/layout/unit_array.gds with the .mag files and a site list for checks. The top cell holds 25 rows
of 16 sites inside one ring of dummy sites. Its ports are labelled on metal at the edges.

## Unit cell

One site is 19.0 um wide and 13.4 um tall (254.6 um2). The source (4.1/8.2) and the cascode (6/1.5)
sit side by side in the upper part of one n-well, the steering pair and the two hvt pull-ups below
them, and the two NMOS drivers in the substrate at the bottom. Each site has its own substrate tap
under the vss rail and its own n-well tap under the vdd rail. The left 5.8 um of the site is the column
channel. The dummy cell has the same devices and the same grid lines, with every PMOS terminal on
vdd and every NMOS terminal on vss.

| Layer | Use |
|---|---|
| poly, li1 | gates, a vdd poly strip between the drivers' gates and the source's gate |
| met1 | device wiring, vss and vdd rails, the in stub under the channel, vdd floor under the channel and over the source's gate |
| met2 | vertical lines: vss, eleven unit_on or trim tracks, vdd, vdd, vbp, out, vcp, dump |
| met3 | vdd shield over the whole site, with holes for the vbp and vcp via stacks; out, dump and trim buses outside the array |
| met4 | horizontal vbp and vcp lines, one of each per row |

## Array

The ring of 27 rows by 18 columns and the buses take 342.0 um by 376.8 um (128,866 um2). Rows 0, 3,
..., 24 hold the 112 fixed units, the 31 trim units and one spare; the other 16 rows hold the ramp.
Units 2j and 2j+1 sit on sites point-symmetric about the centre, and the pairs alternate between
near the centre and far from it, so a linear gradient cancels after every pair. The trim groups of 16
and 8 sit in rows 9 and 15, point-symmetric, and the groups of 4, 2 and 1 in the centre row 12.
Ramp lines leave at the nearer edge in their column's channel; trim lines all leave at the bottom,
where one metal3 collector per group joins them. The site map is the table at the top of the script.

## Shield

vbp and vcp run on met2 in every column and on met4 in every row, joined by via stacks. The met3 vdd
shield lies between every unit_on or trim track and the met4 lines, the channel has vdd on met2 on
its side towards the bias lines and a vdd floor on met1 below it, and the in stub stays inside the
channel. In the extraction with resistance, the coupling capacitors between all 255 unit_on nets and
vbp add up to 1.10 fF, under the 2.5 fF allowed. The same sum to vcp is 2.57 fF, and the trim nets
add 0.14 fF to vbp and 0.36 fF to vcp.

## Results

| Check | Result | CPU time |
|---|---|---|
| make layout | unit_array.gds and the .mag files | 2 s |
| DRC and LVS, `signoff run signoff/unit_array.toml --only drc,lvs` | DRC 0 errors in the KLayout deck and Magic's full rules; LVS 3200 devices and 266 ports match, the 608 dummy devices dropped as shorted | 74 s for both (35 s wall) |
| `signoff extract signoff/unit_array.toml unit_array` | build/extracted/unit_array.spice, 53,853 capacitors, 33.7 pF in all | 203 s |
| coupling, all unit_on nets to vbp | 1.10 fF | |

In the extracted netlist the inner nets of a ramp unit carry the schematic's instance name and
Magic's node name with its corner in 5 nm units, for example xramp0_on__a_31775_34918. The nets of
fixed and trim units, which LVS can swap among themselves, keep a name from their position, such as
net_158_875_67_39__a_31775_13478 for the on net of site_3_7. The instance names site_row_col do
not reach the extracted netlist, because the sign-off flattens the layout before extraction. The
site of each ramp unit can be read back from the corner in the name of its on net; that reading
agrees with the script's table for all 255 units.

## Design failures met

- The device generators move a transistor off its cell's origin by half a contact row (0.18 um for
  PMOS, 0.155 um for NMOS) when it has a gate contact on one side only. The first placement put slivers
  of met1 beside the gate contacts. The script now shifts each device by that amount.
- The met3 islands of the vbp and vcp via stacks were too small (met3.6) and too close to the wide
  shield (met3.3d needs 0.4 um next to metal wider than 3 um). The holes and islands were enlarged.
- The out switch's gate contact reached only by li1 was under the met1 minimum area; it has a met1 pad.
- LVS first failed because cells/unit_array.spice does not hold unit_cell. The configuration lists
  cells/unit_cell.spice as a second schematic file of the array, so unit_cell is not a signed-off cell
  of its own.
- The first extraction coupled 19.6 fF from the unit_on nets to vbp, about 0.08 fF a line, far over
  2.5 fF. Magic's side halo is 8 um, so the in gate of the hvt pull-up saw the source's gate 1.6 um
  above it and the met4 vbp line through the open parts of the met3 shield, and every track saw the
  source gates of the sites it passed. The vbp column line moved away from the drivers, the met1
  vdd floor and wall went under and beside the channel, a vdd poly strip went between the pull-up's
  gate and the source's gate, and the met3 shield now covers the whole site.
