* Amplifier blocks for a testbench

* signoff drops the blocks that a configuration lists and puts in its own
* views, so a configuration that draws the core alone still finds the rest here.
.include $ROOT/circuit/balun.spice
.include $ROOT/circuit/feedback.spice
.include $ROOT/circuit/cg_bias.spice
.include $ROOT/circuit/nipdrive_core.spice
.include $ROOT/circuit/nipdrive.spice
