* rcg: resistance of R_CG alone

* Hold both ends near vdd as in the core, with 50 mV across
xdut ref gate rcg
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
