* Junction case: schematic of a small cell with one level of hierarchy

.subckt unit drain gate source
xm drain gate source 0 sky130_fd_pr__nfet_01v8 l=0.15 w=15 nf=2 ad=2.475 as=4.35 pd=15.66 ps=31.16
.ends unit

.subckt cell out in tail
xa out in mid unit
xb mid in tail unit
xdummy out 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xr out tail sky130_fd_pr__res_generic_po w=2 l=8
.ends cell
