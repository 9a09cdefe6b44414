* rcg: common-gate bias resistor R_CG

.subckt rcg cg_ref cg_gate
* 200 ohm envelope load, at least 140 ohm for CDM; 2 um wide keeps mismatch near 3% sigma
xr cg_ref cg_gate sky130_fd_pr__res_generic_po w=2 l=8.1
.ends rcg
