.subckt miller_amp vdd vss inp inn out nbias

* pmos bias
* two nbias copies in series halve the 10 uA reference
xbias_top pbias nbias bias_mid vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_bottom bias_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long channel for mirror accuracy
xbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input stage
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low vt, so the tail stays in saturation at ss, 0 C and 1.71 V
* 40/4 with wells on the tail, since its offset sets the span. Its gate loads rbias, whose pole sits a few mhz above the crossover
xinn first_diode inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinp first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* nbias density at 16 times the area, so the load adds under 1 mV of offset and tracks the output stage
xload_diode first_diode first_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload first first_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output stage
* twice the load density at the tail current, so no systematic offset
xdrive_a out first vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_b out first vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation
* 9.8 pf, with about 31 kohm of nulling resistance putting the zero in the left half plane
* above the zero the loop gain goes with the pair's gm times the resistance, which sets the crossover and the gain margin
xcomp first zero sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xnull zero out vss sky130_fd_pr__res_high_po w=1 l=94
.ends
