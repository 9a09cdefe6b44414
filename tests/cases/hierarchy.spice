* Two levels of subcircuits, a continuation line, comments and a kit transistor in each
.subckt leaf d s g vss
xm d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
+ nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trailing comment
rload d inner 1k
xdummy inner inner inner vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends leaf

.subckt pair out_p out_n bias vss
xa out_p mid bias vss leaf
xb out_n mid bias vss leaf
mtail mid bias vss vss nmos_model w=2 l=1
.ends pair

* Top level
xtop op on vb 0 pair
