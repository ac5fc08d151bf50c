* made-up flat extraction of a 2 x 2 unit_array with a line that is no element
.subckt unit_array vdd vss vbp vcp out dump unit_on0 unit_on1 unit_on2 trim0
* row 1, column 1
X0 xramp0_on__a_5300_3580t0 unit_on0__label1xt0 vss__label0xt1 vss__label0xt2 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 xramp0_on__a_5300_3580t1 unit_on0__label1xt1 vdd__label2xt1 vdd__label2xt2 sky130_fd_pr__pfet_01v8_hvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X2 out__label3xt1 xramp0_on__a_5300_3580t2 xramp0_c__a_5000_3780t0 vdd__label2xt3 sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.35
X3 xramp0_c__a_5000_3780t1 vcp__label5xt1 xramp0_s__a_3900_2880t0 vdd__label2xt4 sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1.5
X4 xramp0_s vbp__label4xt1 vdd__label2xt5 vdd__label2xt6 sky130_fd_pr__pfet_01v8 ad=1.189 pd=8.78 as=1.189 ps=8.78 w=4.1 l=8.2
* row 0, column 0
X5 net_3_1_7_5__a_1500_900t0 unit_on1__label6xt1 vss__label0xt3 vss__label0xt4 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 out__label3xt2 net_3_1_7_5 net_3_2_6_1__a_1200_1100t0 vdd__label2xt7 sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.35
X7 net_3_2_6_1 vcp__label5xt2 net_4_0_1_1 vdd__label2xt8 sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1.5
X8 net_4_0_1_1__a_100_200t0 vbp__label4xt2 vdd__label2xt9 vdd__label2xt10 sky130_fd_pr__pfet_01v8 ad=1.189 pd=8.78 as=1.189 ps=8.78 w=4.1 l=8.2
* row 1, column 0
X9 xramp2_on__a_1500_3580t0 unit_on2 vss__label0xt5 vss__label0xt6 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X10 xramp2_off__a_1400_3500t0 xramp2_on__a_1500_3580t1 vss__label0xt7 vss__label0xt8 sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X11 out__label3xt3 xramp2_on__a_1500_3580t2 xramp2_c__a_1200_3780t0 vdd__label2xt11 sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.35
X12 dump xramp2_off__a_1400_3500t1 xramp2_c__a_1200_3780t1 vdd__label2xt12 sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.35
X13 xramp2_c vcp xramp2_s__a_100_2880t0 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1.5
X14 xramp2_s vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.189 pd=8.78 as=1.189 ps=8.78 w=4.1 l=8.2
* row 0, column 1
X15 xtrim0_0_on__a_5300_900t0 trim0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X16 out xtrim0_0_on__a_5300_900t1 xtrim0_0_c__a_5000_1100t0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.35
X17 xtrim0_0_c vcp xtrim0_0_s__a_3900_200t0 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1.5
X18 xtrim0_0_s vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.189 pd=8.78 as=1.189 ps=8.78 w=4.1 l=8.2
X19 vss vss vss sky130_fd_pr__res_high_po w=1 l=3
Rw0 unit_on1 unit_on1__label6xt1 12.5
Rw1 vbp vbp__label4xt1 3.1
Rw2 xramp0_on__a_5300_3580t0 xramp0_on__a_5300_3580t2 40.2
C0 unit_on0__label1xt0 vbp 0.11f
C1 unit_on1__label6xt1 vbp__label4xt2 0.2f
C2 trim0 vbp 5e-17
C3 vbp__label4xt1 unit_on2 1.0e-18
C4 unit_on2 vcp 0.3f
C5 vbp vss 12f
net_3_1_7_5 unit_on1 vdd vdd
C7 vbp xramp0_on__a_5300_3580t1 0.4f
C8 unit_on10 vdd 0.7f
.ends
