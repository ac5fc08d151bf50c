.subckt vtoi vdd vss vref rbias vbp_array vcp nbias gtrim0 gtrim1 gtrim2 gtrim3 gtrim4
xcore vdd vss vref rbias rbias vbp_array vcp nbias gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 vtoi_core
.ends

* loop opened at the amplifier input (sense) for the stability bench
.subckt vtoi_core vdd vss vref rbias sense vbp_array vcp nbias gtrim0 gtrim1 gtrim2 gtrim3 gtrim4
* fixed bias
* about 10 uA at tt from a 100 kohm segment
xbias_res vdd nbias vss sky130_fd_pr__res_high_po w=1 l=300
xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier
* a rising vbp lowers the unit current and so V(rbias), so rbias (through sense) goes to the non-inverting input
xamp vdd vss sense vref vbp nbias miller_amp

* reference units
* 14 units and 17/32 of one, and g/32 more from the gain trim, so the span goes with 1 / (465 + g)
xref1 vdd vss vbp vcp rbias vss vdd unit_cell
xref2 vdd vss vbp vcp rbias vss vdd unit_cell
xref3 vdd vss vbp vcp rbias vss vdd unit_cell
xref4 vdd vss vbp vcp rbias vss vdd unit_cell
xref5 vdd vss vbp vcp rbias vss vdd unit_cell
xref6 vdd vss vbp vcp rbias vss vdd unit_cell
xref7 vdd vss vbp vcp rbias vss vdd unit_cell
xref8 vdd vss vbp vcp rbias vss vdd unit_cell
xref9 vdd vss vbp vcp rbias vss vdd unit_cell
xref10 vdd vss vbp vcp rbias vss vdd unit_cell
xref11 vdd vss vbp vcp rbias vss vdd unit_cell
xref12 vdd vss vbp vcp rbias vss vdd unit_cell
xref13 vdd vss vbp vcp rbias vss vdd unit_cell
xref14 vdd vss vbp vcp rbias vss vdd unit_cell
xgain vdd vss vbp rbias gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 gain_trim

* array gate line
* 100 kohm, so the array gate capacitance makes a pole near 20 kHz, outside the loop
xfilter vbp vbp_array vss sky130_fd_pr__res_high_po w=1 l=300
* mos capacitor, about 3.4 pf
xdecouple_array vdd vbp_array vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias
* two copies of the unit source on the array line, 2 Iu into an nmos mirror
xcascode_copy1 copy_drain vbp_array vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=8.2 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78
xcascode_copy2 copy_drain vbp_array vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=8.2 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78
xcascode_sink_diode copy_drain copy_drain vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_sink vcp copy_drain vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source drop
* 2 Iu through five segments of the bank's width, 4 % longer, drops 10.4 Iu R (0.42 V at g = 15)
* this drop is the unit source's Vsd at every corner, because the replica's vsg equals the cascode's
xcascode_drop1 vdd drop1 vss sky130_fd_pr__res_high_po w=1.41 l=119.2
xcascode_drop2 drop1 drop2 vss sky130_fd_pr__res_high_po w=1.41 l=119.2
xcascode_drop3 drop2 drop3 vss sky130_fd_pr__res_high_po w=1.41 l=119.2
xcascode_drop4 drop3 drop4 vss sky130_fd_pr__res_high_po w=1.41 l=119.2
xcascode_drop5 drop4 cascode_source vss sky130_fd_pr__res_high_po w=1.41 l=119.2

* low vt replica of the unit cascode at its current density
xcascode_replica vcp vcp cascode_source vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdecouple_cascode vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
