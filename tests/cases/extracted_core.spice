* Flat core in the form that extraction writes: one subcircuit, a device per finger, inner nets renamed
.subckt nipdrive_core gate_p gate_n drain_p drain_n source_p source_n cg_ref cg_gate cs_bias iref bias_node follow_gate rep_source enable vdd vss
X0 source_p gate_p vss vss sky130_fd_pr__nfet_01v8 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=0.15
X1 vss gate_p source_p vss sky130_fd_pr__nfet_01v8 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=0.15
X2 source_n gate_n vss vss sky130_fd_pr__nfet_01v8 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=0.15
X3 drain_p cg_gate source_p vss sky130_fd_pr__nfet_01v8 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=0.15
X4 drain_n cg_gate source_n vss sky130_fd_pr__nfet_01v8 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=0.15
X5 vdd follow_gate xmirror_follow vss sky130_fd_pr__nfet_05v0_nvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=1.2
X6 cg_ref cg_gate sky130_fd_pr__res_generic_po w=2 l=8.1
X7 bias_node vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
C0 drain_p vss 41.2f
C1 source_p gate_p 3.05f
C2 xmirror_follow vss 1.9f
.ends
