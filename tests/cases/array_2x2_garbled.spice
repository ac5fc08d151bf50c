* made-up flat extraction of a 2 x 2 unit_array, cut short and with a line of junk
.subckt unit_array vdd vss vbp vcp out dump unit_on0 unit_on1 unit_on2 trim0
X0 site_1_1_on unit_on0 vss vss sky130_fd_pr__nfet_01v8 ad=0.122p pd=1.42u as=0.122p ps=1.42u w=0.42u l=0.15u
X1 site_1_1_on__1 unit_on0__1 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.122p pd=1.42u as=0.122p ps=1.42u w=0.42u l=2u
X2 site_1_1_off site_1_1_on vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29p pd=2.58u as=0.29p ps=2.58u w=1u l=0.15u
X3 site_0_0_on unit_on1__2 vss vss sky130_fd_pr__nfet_01v8 ad=0.122p pd=1.42u as=0.122p ps=1.42u w=0.42u l=0.15u
X4 site_0_0_on unit_on1 vdd
