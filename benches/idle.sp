* idle: power-up with no RF input
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/amplifier.spice

* Load both RF ports with 50 ohm
xdut rf_in rf_out iref_pin enable vdd_pin 0 nipdrive
rsource rf_in 0 50
rload rf_out 0 50

* Hold enable high from the bench source through a register's 1 kohm
* A register runs on its own supply, so enable stays off the ripple of vdd.
renable sup enable 1k

* Ramp the supply from 0 to vdd in 1 us
vsup sup 0 pwl(0 0 1u {vdd})
xsupply sup vdd 0 bench_supply
vmeas_vdd vdd vdd_pin dc 0

* Feed iref through the kit pfet mirror
* The reference ramps only once the supply is halfway up, because the pfet
* diode needs about 1.1 V before it can carry it.
iset gd 0 pwl(0 0 0.5u 0 1.5u 500u)
xiref iref_out gd vdd iref_mirror
vmeas_iref iref_out iref_pin dc 0

.control
set num_threads=1
save vdd sup rf_out iref_pin vmeas_vdd#branch vmeas_iref#branch xdut.drain_p xdut.drain_n
+ xdut.source_p xdut.source_n xdut.rep_source
+ l.xdut.xbalun_out.lpri_p#branch l.xdut.xbalun_out.lpri_n#branch
echo "idle: power-up transient to 2.5 us, settled from 1.6 us"
tran 20p 2.5u 0 20p

* Average the settled end
meas tran ivdd avg vmeas_vdd#branch from=2.3u to=2.5u
meas tran iref avg vmeas_iref#branch from=2.3u to=2.5u
meas tran vdd_chip avg v(vdd) from=2.3u to=2.5u
meas tran vsource avg v(sup) from=2.3u to=2.5u
meas tran iref_node avg v(iref_pin) from=2.3u to=2.5u
meas tran vds_core_p avg v(xdut.source_p) from=2.3u to=2.5u
meas tran vds_core_n avg v(xdut.source_n) from=2.3u to=2.5u
meas tran vds_replica avg v(xdut.rep_source) from=2.3u to=2.5u

* Take each side's current from its balun_out half winding
let side_p = abs(l.xdut.xbalun_out.lpri_p#branch)
let side_n = abs(l.xdut.xbalun_out.lpri_n#branch)
meas tran icore_p avg side_p from=2.3u to=2.5u
meas tran icore_n avg side_n from=2.3u to=2.5u

* Measure the ring over the last 20 ns
let drain_cm = (v(xdut.drain_p) + v(xdut.drain_n)) / 2
meas tran ring_out pp v(rf_out) from=2.48u to=2.5u
meas tran ring_cm pp drain_cm from=2.48u to=2.5u

* Report
let power_mw = (ivdd + iref) * vsource * 1e3
let ring_mv = max(ring_out, ring_cm) * 1e3
let ratio_p = icore_p / iref
let ratio_n = icore_n / iref
let vds_error_mv = (vds_replica - (vds_core_p + vds_core_n) / 2) * 1e3
let iref_headroom_v = vdd_chip - iref_node
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
echo "power_mw = $&power_mw"
echo "ring_mv = $&ring_mv"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "vds_error_mv = $&vds_error_mv"
echo "iref_headroom_v = $&iref_headroom_v"
rusage time equations
.endc
.end
