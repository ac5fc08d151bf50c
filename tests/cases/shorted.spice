* transistors with every pin on one node among ordinary ones
.subckt unit_array vdd vss vbp out
X0 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=8.2
X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.189 pd=8.78 w=4.1 l=8.2
X2 vss vss vss
+ vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 vdd vdd vdd vdd unit_stub
X4 out vbp vdd vss sky130_fd_pr__pfet_01v8_lvt
+ w=0.5 l=0.35
C0 vdd vdd 1f
.ends
