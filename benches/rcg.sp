* rcg: R_CG between the core's cg_ref and cg_gate ports
.include $ROOT/circuit/nipdrive_core.spice

* Core with every other port held, so that only R_CG carries current between the two
* The CG gates and the replica CG gate are the only other devices on these
* nets, and the kit's nfet_01v8 has no gate current. The CG drains and
* sources sit at vdd, so the pair carries no current.
xdut vss vss vdd vdd vdd vdd ref gate vss vss vss vss vss vdd vdd vss nipdrive_core
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

* Hold both ends near vdd as in the amplifier, with 50 mV across
vref ref 0 dc {vdd}
vgate gate 0 dc {vdd - 0.05}

.control
set num_threads=1
op
let r_ohm = 0.05 / abs(i(vgate))
echo "r_ohm = $&r_ohm"
rusage time
.endc
.end
