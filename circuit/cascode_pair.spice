* cascode_pair: differential CS pair and CG cascodes

* Finger width is 7.5 um everywhere so that the core, its dummies and the
* replica in mirror sit in the same model bin. The block is drawn, so its
* wiring comes from the extracted layout and the schematic carries none.

.subckt cascode_pair gate_p gate_n drain_p drain_n source_p source_n cg_gate vss

* CS pair, p1 n1 over n2 p2 in 11-finger units, two to a row; 165 um per side at 5.3 mA runs past the g_m3 zero (2.8 mA), where the cubic term dominates
xcs_p1 source_p gate_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=82.5 nf=11 ad=13.6125 as=13.6125 pd=86.13 ps=86.13
xcs_n1 source_n gate_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=82.5 nf=11 ad=13.6125 as=13.6125 pd=86.13 ps=86.13
xcs_n2 source_n gate_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=82.5 nf=11 ad=13.6125 as=13.6125 pd=86.13 ps=86.13
xcs_p2 source_p gate_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=82.5 nf=11 ad=13.6125 as=13.6125 pd=86.13 ps=86.13

* CS dummies, a finger of the row's diffusion at both ends of every unit
* Each unit ends in a vss strip at its outer end and a drain strip at its inner
* end, so every dummy has its gate on vss, one strip on vss and the other on the
* drain of the unit it guards; Magic gives a device whose strips share a net the
* whole node's diffusion. Four on each side's drain, in both rows.
xcs_dummy1 source_p vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=1.6 as=1.6 pd=10.4267 ps=10.4267
xcs_dummy2 source_p vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=1.6 as=1.6 pd=10.4267 ps=10.4267
xcs_dummy3 source_n vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=1.6 as=1.6 pd=10.4267 ps=10.4267
xcs_dummy4 source_n vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=1.6 as=1.6 pd=10.4267 ps=10.4267
xcs_dummy5 source_p vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=1.6 as=1.6 pd=10.4267 ps=10.4267
xcs_dummy6 source_p vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=1.6 as=1.6 pd=10.4267 ps=10.4267
xcs_dummy7 source_n vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=1.6 as=1.6 pd=10.4267 ps=10.4267
xcs_dummy8 source_n vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=1.6 as=1.6 pd=10.4267 ps=10.4267

* CG pair, 32 fingers per side (1.45 times the CS); the even count puts the sources outermost
xcg_p drain_p cg_gate source_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=32 ad=39.6 as=42.075 pd=250.56 ps=266.22
xcg_n drain_n cg_gate source_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=32 ad=39.6 as=42.075 pd=250.56 ps=266.22

* CG edge dummies: inner strip on the CG source, never on a drain, which swings
* to 2.6 V, and gate and outer strip on vss. Magic gives a device whose drain and
* source share a net the whole node's diffusion, so the two strips differ.
xcg_dummy_p1 source_p vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=0.3625 as=1.6 pd=2.5967 ps=10.4267
xcg_dummy_p2 source_p vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=0.3625 as=1.6 pd=2.5967 ps=10.4267
xcg_dummy_n1 source_n vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=0.3625 as=1.6 pd=2.5967 ps=10.4267
xcg_dummy_n2 source_n vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=0.3625 as=1.6 pd=2.5967 ps=10.4267

.ends cascode_pair
