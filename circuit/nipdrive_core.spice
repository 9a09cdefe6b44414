* nipdrive_core: the drawn core

.subckt nipdrive_core gate_p gate_n drain_p drain_n cg_ref cg_gate cs_bias iref vdd vss
xpair gate_p gate_n drain_p drain_n cg_gate vss cascode_pair
xrcg cg_ref cg_gate rcg
xmirror iref cs_bias cg_ref vdd vss mirror
.ends nipdrive_core
