* nipdrive: 2.42 GHz differential cascode PA driver

.subckt nipdrive rf_in rf_out iref enable vdd vss
xbalun_in rf_in gate_p gate_n cs_bias vss balun_in

* Join the follower gate to the replica drain, which the loop bench breaks
xcore gate_p gate_n drain_p drain_n source_p source_n cg_ref cg_gate cs_bias iref bias_node bias_node rep_source enable vdd vss nipdrive_core

xcg_bias cg_ref cg_gate vdd vss cg_bias
xfeedback_p drain_p gate_p vss feedback
xfeedback_n drain_n gate_n vss feedback
xbalun_out drain_p drain_n vdd rf_out vss balun_out
.ends nipdrive
