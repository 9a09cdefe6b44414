* kick: common-mode current pulses at the CS drains and at cg_gate, no RF
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/amplifier.spice

* Load both RF ports with 50 ohm
xdut rf_in rf_out iref enable vdd 0 nipdrive
rsource rf_in 0 50
rload rf_out 0 50

* Hold enable high from the bench source through a register's 1 kohm
* A register runs on its own supply, so enable stays off the ripple of vdd.
renable sup enable 1k

* Ramp the supply from 0 to vdd in 1 us
vsup sup 0 pwl(0 0 1u {vdd})
xsupply sup vdd 0 bench_supply

* Feed iref through the kit pfet mirror once the supply is halfway up
iset gd 0 pwl(0 0 0.5u 0 1.5u 500u)
xiref iref gd vdd iref_mirror

* Kick both CS drains together at 2.0 us and cg_gate at 2.1 us
* Each pulse is 1 mA for 1 ns with 100 ps edges.
ikick_p 0 xdut.source_p pulse(0 1m 2u 100p 100p 1n 1)
ikick_n 0 xdut.source_n pulse(0 1m 2u 100p 100p 1n 1)
ikick_cg 0 xdut.cg_gate pulse(0 1m 2.1u 100p 100p 1n 1)

.control
set num_threads=1
save xdut.drain_p xdut.drain_n xdut.cg_gate
echo "kick: power-up, then common-mode kicks at 2.0 us (CS drains) and 2.1 us (cg_gate)"
tran 20p 2.15u 0 20p
let drain_cm = (v(xdut.drain_p) + v(xdut.drain_n)) / 2
let gate = v(xdut.cg_gate)

* Take the peak-to-peak over the first 10 ns of each kick and from 20 to 40 ns
meas tran drain_first_1 pp drain_cm from=2.00u to=2.01u
meas tran drain_late_1 pp drain_cm from=2.02u to=2.04u
meas tran gate_first_1 pp gate from=2.00u to=2.01u
meas tran gate_late_1 pp gate from=2.02u to=2.04u
meas tran drain_first_2 pp drain_cm from=2.10u to=2.11u
meas tran drain_late_2 pp drain_cm from=2.12u to=2.14u
meas tran gate_first_2 pp gate from=2.10u to=2.11u
meas tran gate_late_2 pp gate from=2.12u to=2.14u

* Report the worst late-to-first ratio
* A kick that moves a node by less than 1 uV means the pulse missed it, so
* the run then prints no figure.
let first = vector(4)
let late = vector(4)
let first[0] = drain_first_1
let first[1] = gate_first_1
let first[2] = drain_first_2
let first[3] = gate_first_2
let late[0] = drain_late_1
let late[1] = gate_late_1
let late[2] = drain_late_2
let late[3] = gate_late_2
let weakest_mv = vecmin(first) * 1e3
echo "weakest_kick_mv = $&weakest_mv"
if vecmin(first) > 1e-6
  let ratio_pct = late / first * 100
  let kick_decay_pct = vecmax(ratio_pct)
  let drain_ratio_1_pct = ratio_pct[0]
  let gate_ratio_1_pct = ratio_pct[1]
  let drain_ratio_2_pct = ratio_pct[2]
  let gate_ratio_2_pct = ratio_pct[3]
  echo "drain_ratio_1_pct = $&drain_ratio_1_pct"
  echo "gate_ratio_1_pct = $&gate_ratio_1_pct"
  echo "drain_ratio_2_pct = $&drain_ratio_2_pct"
  echo "gate_ratio_2_pct = $&gate_ratio_2_pct"
  echo "kick_decay_pct = $&kick_decay_pct"
else
  echo "kick: a kick moved a watched node by less than 1 uV"
end
rusage time equations
.endc
.end
