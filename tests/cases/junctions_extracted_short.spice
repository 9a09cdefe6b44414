* Junction case: the cell with the dummy source drawn 15% short
.subckt cell out in tail
X0 out in mid 0 sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=2.175 ps=15.58 w=7.5 l=0.15
X1 mid in out 0 sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.58 as=1.2375 ps=7.83 w=7.5 l=0.15
X2 mid in tail 0 sky130_fd_pr__nfet_01v8 ad=1.2375 pd=7.83 as=2.175 ps=15.58 w=7.5 l=0.15
X3 tail in mid 0 sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.58 as=1.2375 ps=7.83 w=7.5 l=0.15
X4 out 0 0 0 sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.58 as=1.8488 ps=13.243 w=7.5 l=0.15
X5 out tail sky130_fd_pr__res_generic_po w=2 l=8
C0 out 0 1.2f
.ends cell
