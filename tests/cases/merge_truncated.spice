* Flat cell in the form that Magic writes, fingers in mixed order and orientation
.subckt cell in bias out vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.15
X2 out bias vss vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.15
X3 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.15
X4 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=2.325 ps=7.83 w=7.5 l=0.15
X5 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=1.2375 ps=7.83
