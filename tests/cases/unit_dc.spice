* one unit cell as extraction with resistance writes it, for the .dc reduction
.subckt unit_array vdd vss vbp vcp out dump unit_on0
* unit current path
X0 s vbp__p1 vdd__p3 vdd__p4 sky130_fd_pr__pfet_01v8 w=4.1 l=8.2
X1 c vcp__p1 s vdd__p4 sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
X2 out__p1 on__p1 c vdd__p4 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
X3 dump__p1 off c vdd__p4 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
* driver
X4 on__p2 unit_on0__p1 vss__p1 vss__p2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 on__p2 unit_on0__p1 vdd__p5 vdd__p4 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2
X6 off on__p1 vss__p3 vss__p2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X7 off on__p1 vdd__p5 vdd__p4 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4
* dummy with every pin on vdd
X8 vdd__p3 vdd__p5 vdd__p4 vdd sky130_fd_pr__pfet_01v8 w=4.1 l=8.2
* vdd: a chain of two to the source, a side branch in parallel, a dangling stub
R0 vdd vdd__n1 1.5
R1 vdd__n1 vdd__p3 2.5
R2 vdd vdd__p4 10
R3 vdd vdd__p4 10
R4 vdd__p4 vdd__p5 3
R5 vdd__p5 vdd__stub 7
* out and dump
R6 out out__p1 4
R7 dump dump__n1 2
R8 dump__n1 dump__p1 2
* nets without channel current
R9 vss vss__p1 0.5
R10 vss__p1 vss__p2 0.5
R11 vss__p2 vss__p3 0.5
R12 vbp vbp__p1 200
R13 vcp vcp__p1 200
R14 unit_on0 unit_on0__p1 30
R15 on__p1 on__p2 40
C0 vbp__p1 unit_on0__p1 0.1f
C1 out__p1 vbp 0.2f
.ends
