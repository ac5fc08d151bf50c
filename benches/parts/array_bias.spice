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

* cascode bias
* vtoi's branch, two unit sources on the array line into an nmos mirror
xcascode_copy1 copy_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=8.2 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78
xcascode_copy2 copy_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=8.2 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78
xcascode_sink_diode copy_drain copy_drain vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_sink vcp copy_drain vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vtoi's five drop segments and low vt replica of the unit cascode
xcascode_drop1 vdd drop1 vss sky130_fd_pr__res_high_po w=1.41 l=119.2
xcascode_drop2 drop1 drop2 vss sky130_fd_pr__res_high_po w=1.41 l=119.2
xcascode_drop3 drop2 drop3 vss sky130_fd_pr__res_high_po w=1.41 l=119.2
xcascode_drop4 drop3 drop4 vss sky130_fd_pr__res_high_po w=1.41 l=119.2
xcascode_drop5 drop4 cascode_source vss sky130_fd_pr__res_high_po w=1.41 l=119.2
xcascode_replica vcp vcp cascode_source vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* vtoi's mos capacitor
xdecouple_cascode vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
