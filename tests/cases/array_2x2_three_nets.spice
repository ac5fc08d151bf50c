* made-up flat extraction of a 2 x 2 unit_array with a transistor of three nets
.subckt unit_array vdd vss vbp vcp out dump unit_on0 unit_on1 unit_on2 trim0
X0 site_1_1_on unit_on0 vss vss sky130_fd_pr__nfet_01v8 ad=0.122p pd=1.42u as=0.122p ps=1.42u w=0.42u l=0.15u
X1 site_1_1_on__1 unit_on0__1 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.122p pd=1.42u as=0.122p ps=1.42u w=0.42u l=2u
X2 site_1_1_off site_1_1_on vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29p pd=2.58u as=0.29p ps=2.58u w=1u l=0.15u
X3 site_0_0_on unit_on1__2 vss vss sky130_fd_pr__nfet_01v8 ad=0.122p pd=1.42u as=0.122p ps=1.42u w=0.42u l=0.15u
X4 site_0_0_on unit_on1 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.122p pd=1.42u as=0.122p ps=1.42u w=0.42u l=2u
X5 site_1_0_on unit_on2 vss vss sky130_fd_pr__nfet_01v8 ad=0.122p pd=1.42u as=0.122p ps=1.42u w=0.42u l=0.15u
X6 site_1_0_on unit_on2 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.122p pd=1.42u as=0.122p ps=1.42u w=0.42u l=2u
X7 site_0_1_on trim0 vss vss sky130_fd_pr__nfet_01v8 ad=0.122p pd=1.42u as=0.122p ps=1.42u w=0.42u l=0.15u
X8 site_0_1_on trim0 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.122p pd=1.42u as=0.122p ps=1.42u w=0.42u l=2u
X9 site_0_1_s vbp__2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.189p pd=8.78u as=1.189p ps=8.78u w=4.1u l=8.2u
X10 vss vss vss sky130_fd_pr__res_high_po w=1u l=3u
R0 unit_on1 unit_on1__2 12.5
R1 vbp vbp__2 3.1
C0 unit_on0 vbp 0.11f
C1 unit_on1__2 vbp__2 0.2f
C2 trim0 vbp 5e-17
C3 vbp unit_on2 1.0e-18
C4 unit_on2 vcp 0.3f
C5 vbp vss 12f
C6 unit_on1 unit_on2 0.1f
C7 vbp site_1_1_on 0.4f
C8 unit_on10 vdd 0.7f
.ends
