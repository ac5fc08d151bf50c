.subckt miller_amp vdd vss inp inn out nbias

* pmos bias
* two nbias copies in series halve the 10 uA reference
xbias_top pbias nbias bias_mid vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_bottom bias_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long channel for mirror accuracy
xbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input stage
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 24/3 standard vt, wells on the tail: its offset sets the span, and this vt matches twice as well
* as the low-vt one for a third of the gate area on rbias, whose pole closes in on the loop's crossover
xinn first_diode inn tail tail sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xinp first inp tail tail sky130_fd_pr__pfet_01v8 w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* nbias density at 16 times the area, so the load adds under 1 mV of offset and tracks the output stage
xload_diode first_diode first_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload first first_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output stage
* twice the load density at the tail current, so no systematic offset
xdrive_a out first vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_b out first vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation
* 5 pf, with about 33 kohm of nulling resistance putting the zero in the left half plane
xcomp first zero sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xnull zero out vss sky130_fd_pr__res_high_po w=1 l=100
.ends
