* Flat cell in the form that Magic writes, fingers in mixed order and orientation
.subckt cell in bias out vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.15
X2 out bias vss vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.15
X3 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.15
X4 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=2.325 ps=7.83 w=7.5 l=0.15
X5 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd= as=1.2375 ps=7.83 w=5 l=0.15
X6 out in vss vss sky130_fd_pr__nfet_01v8 ad=2.325 pd=15.62 as=1.2375 ps=7.83 w=7.5 l=0.15
X7 vss in out vss sky130_fd_pr__nfet_01v8 ad=2.325 pd=15.62 as=1.2375 ps=7.83 w=7.5 l=0.15
X8 vss in out vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=2.325 ps=15.62 w=7.5 l=0.15
X9 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83
+ as=1.2375 ps=7.83 w=7.5 l=0.15
X10 out in vss vss sky130_fd_pr__pfet_01v8 ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.15
X11 bias vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X12 bias vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X13 in bias vss sky130_fd_pr__res_high_po_0p35 l=20
Cw0 in out 3.05e-15
Cw1 out vss 4.12e-14
.ends cell
