* carrier: large-signal gain of one 2.42 GHz tone at -14 dBm available
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/amplifier.spice

* Amplifier with its supply and reference current
xdut rf_in rf_out iref enable vdd 0 nipdrive
xsupply sup vdd 0 bench_supply
vsup sup 0 dc {vdd}
xiref iref gd vdd iref_mirror
iset gd 0 dc 500u

* Hold enable high from the bench source through a register's 1 kohm
* A register runs on its own supply, so enable stays off the ripple of vdd.
renable sup enable 1k

* One tone behind 50 ohm, peak EMF sqrt(8 R P) for the available power
.param pav_dbm=-14
vtone src 0 dc 0 sin(0 {sqrt(8*50*1e-3*pow(10, pav_dbm/10))} 2.42e9)
rsource src rf_in 50
rload rf_out 0 50

* Tighten the Newton tolerance for the tone record
.options reltol=1e-4

.control
save v(rf_out) v(src)

* Settle for 20 ns, then record 121 cycles (50 ns) at a fixed 1 ps step
tran 1p 70n 19.5n 1p
rusage time equations

* The deck runs in its own folder, where python3 -m nipdrive.carrier reads this file
write carrier.raw
.endc
.end
