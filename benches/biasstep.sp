* biasstep: replica loop response to a 10% step of iref
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/amplifier.spice

* Load both RF ports with 50 ohm
xdut rf_in rf_out iref_pin enable vdd 0 nipdrive
rsource rf_in 0 50
rload rf_out 0 50

* Hold enable high from the bench source through a register's 1 kohm
* A register runs on its own supply, so enable stays off the ripple of vdd.
renable sup enable 1k

* Ramp the supply from 0 to vdd in 1 us
vsup sup 0 pwl(0 0 1u {vdd})
xsupply sup vdd 0 bench_supply

* Feed iref through the kit pfet mirror and step it by 10% at 2 us
* The reference ramps only once the supply is halfway up, because the pfet
* diode needs about 1.1 V before it can carry it.
iset gd 0 pwl(0 0 0.5u 0 1.5u 500u 2u 500u 2.001u 550u)
xiref iref_pin gd vdd iref_mirror

.control
set num_threads=1
save l.xdut.xbalun_out.lpri_p#branch l.xdut.xbalun_out.lpri_n#branch iref_pin
echo "biasstep: power-up, then a 10% step of iref at 2 us"
tran 50p 2.6u 0 50p

* Take the core current from both balun_out half windings
let core = abs(l.xdut.xbalun_out.lpri_p#branch) + abs(l.xdut.xbalun_out.lpri_n#branch)
meas tran core_before avg core from=1.9u to=2u
meas tran core_peak max core from=2u to=2.6u
meas tran core_after avg core from=2.5u to=2.6u

* Report the overshoot against the size of the step
let step_ma = (core_after - core_before) * 1e3
let overshoot_pct = (core_peak - core_after) / (core_after - core_before) * 100
echo "step_ma = $&step_ma"
echo "overshoot_pct = $&overshoot_pct"
rusage time
.endc
.end
