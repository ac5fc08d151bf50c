* array bias without a loop: vtoi's reference units diode-connected on a bench current
.subckt array_bias vdd vss vbias vbp vcp

* reference units, out on their own gate line
xref1 vdd vss vbias vcp vbias vss vdd unit_cell
xref2 vdd vss vbias vcp vbias vss vdd unit_cell
xref3 vdd vss vbias vcp vbias vss vdd unit_cell
xref4 vdd vss vbias vcp vbias vss vdd unit_cell
xref5 vdd vss vbias vcp vbias vss vdd unit_cell
xref6 vdd vss vbias vcp vbias vss vdd unit_cell
xref7 vdd vss vbias vcp vbias vss vdd unit_cell
xref8 vdd vss vbias vcp vbias vss vdd unit_cell
xref9 vdd vss vbias vcp vbias vss vdd unit_cell
xref10 vdd vss vbias vcp vbias vss vdd unit_cell
xref11 vdd vss vbias vcp vbias vss vdd unit_cell
xref12 vdd vss vbias vcp vbias vss vdd unit_cell
xref13 vdd vss vbias vcp vbias vss vdd unit_cell
xref14 vdd vss vbias vcp vbias vss vdd unit_cell
xref15 vdd vss vbias vcp vbias vss vdd unit_cell

* array gate line
* vtoi's filter, 100 kohm
xfilter vbias vbp vss sky130_fd_pr__res_high_po w=1 l=300
* vtoi's mos capacitor, about 3.4 pf
xdecouple_array vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fixed bias
* vtoi's 100 kohm segment, about 10 uA at tt
xbias_res vdd nbias vss sky130_fd_pr__res_high_po w=1 l=300
* vtoi's diode
xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias
* vtoi's branch, half the nbias current
xcascode_top vcp nbias cascode_mid vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_bottom cascode_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vtoi's diode, vcp near vdd - 1.15 V at tt
xcascode_diode vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vtoi's mos capacitor
xdecouple_cascode vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
