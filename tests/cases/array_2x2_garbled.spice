* made-up flat extraction of a 2 x 2 unit_array, cut short
.subckt unit_array vdd vss vbp vcp out dump unit_on0 unit_on1 unit_on2 trim0
* row 1, column 1
X0 xramp0_on__a_5300_3580t0 unit_on0__label1xt0 vss__label0xt1 vss__label0xt2 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 xramp0_on__a_5300_3580t1 unit_on0__label1xt1 vdd__label2xt1 vdd__label2xt2 sky130_fd_pr__pfet_01v8_hvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X2 out__label3xt1 xramp0_on__a_5300_3580t2 xramp0_c__a_5000_3780t0 vdd__label2xt3 sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.35
X3 xramp0_c__a_5000_3780t1 vcp__label5xt1 xramp0_s__a_3900_2880t0 vdd__label2xt4 sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1.5
X4 xramp0_s vbp__label4xt1 vdd__label2xt5 vdd__label2xt6 sky130_fd_pr__pfet_01v8 ad=1.189 pd=8.78 as=1.189 ps=8.78 w=4.1 l=8.2
* row 0, column 0
X5 net_3_1_7_5__a_1500_900t0 unit_on1__label6xt1 vss__la
