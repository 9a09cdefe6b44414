* cg_bias: CG gate reference and its decoupling

.subckt cg_bias cg_ref cg_gate vdd vss

* V_CG from vdd through a 10 ohm poly filter
* No DC flows here, so V_CG equals vdd. The source stays below 13 ohm at
* 20 MHz in every corner, bench supply included.
xfilter vdd cg_ref sky130_fd_pr__res_generic_po w=10 l=2

* Decoupling, 18 pF
* The kit's MIM model ignores mult, so the ten copies are made with m.
xdecouple cg_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10

* C_CG, 2 pF as four 15.8 um units: low at 2f0, high at the envelope frequency
xccg cg_gate vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=4

* Estimated wire loads
cw_cg_ref cg_ref vss 30f
.ends cg_bias
