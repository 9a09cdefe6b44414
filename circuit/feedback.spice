* feedback: RC stabiliser from drain to gate

.subckt feedback drain gate vss

* R_f, 1.9 kohm of high-resistance poly; sets the input resistance and the K margin
xrf drain mid vss sky130_fd_pr__res_high_po w=1.41 l=7.2

* C_f, 1 pF MIM, blocks DC between the drain at vdd and the gate at cs_bias
xcf mid gate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Estimated wire load
cw_mid mid vss 10f
.ends feedback
