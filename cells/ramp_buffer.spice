* complementary-input folded-cascode ota, pmos low-vt pair over the whole range
.subckt ramp_buffer vdd vss inp inn out nbias

* reference current, one nbias copy into the pmos diode
xnref pref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sink line, eight units per 10 uA for a low drain saturation voltage
xpsink vbn pref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnsink vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6

* pmos cascode bias, triode foot under a cascode replica
xpcpfoot cpfoot vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcp vcp vcp cpfoot vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=42 ps=42
xncp vcp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos tail, ten reference units
xptail tail pref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=206 ps=206

* pmos pair, well on its own source
xp1 folda inp tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=494 ps=494
xp2 foldb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=494 ps=494

* nmos pair, starved to about a hundredth of the pmos tail
* once it conducts, the offset moves by its share of the input gm times the offset of the rest,
* so its tail is held near 1 uA
xntail ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 topa inp ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 topb inn ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding sinks, 56 units each, below the tail current
xsinka folda vbn vss vss sky130_fd_pr__nfet_01v8 w=112 l=2 nf=56 ad=32.5 as=32.5 pd=257 ps=257
xsinkb foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=112 l=2 nf=56 ad=32.5 as=32.5 pd=257 ps=257

* clamps, take the excess tail current while slewing
xclampa folda folda vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclampb foldb foldb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos cascodes
xcna mirror gatea folda vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82 ps=82
xcnb out gateb foldb vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82 ps=82

* fold reference, triode foot under a replica of the boost input
xpfold vc pref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnfold vc vc foldref vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=18.3 ps=18.3
xnfoot foldref vc vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18

* gain boost, common-gate sense of the fold node mirrored against a fixed sink
xsensea sensea vc folda vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsenseb senseb vc foldb vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsensea sensea sensea vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsenseb senseb senseb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpboosta gatea sensea vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpboostb gateb senseb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnboosta gatea vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
xnboostb gateb vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
xcompa vdd gatea vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcompb vdd gateb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos cascode mirror, gates on the mirror side
xtopa topa mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82 ps=82
xtopb topb mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82 ps=82
xcpa mirror vcp topa vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82 ps=82
xcpb out vcp topb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82 ps=82
.ends
