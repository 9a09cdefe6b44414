* nipdrive_core: the drawn core

* Every net that a bench probes or drives is a port, because the extracted
* core is flat and renames its inner nets.
.subckt nipdrive_core gate_p gate_n drain_p drain_n source_p source_n cg_ref cg_gate cs_bias iref bias_node follow_gate rep_source enable vdd vss
xpair gate_p gate_n drain_p drain_n source_p source_n cg_gate vss cascode_pair
xrcg cg_ref cg_gate rcg
xmirror iref bias_node follow_gate rep_source cs_bias cg_ref enable vdd vss mirror
.ends nipdrive_core
