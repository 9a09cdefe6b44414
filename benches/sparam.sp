* sparam: S-parameters of the whole amplifier
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/amplifier.spice

* Amplifier with bench supply and reference
xdut rf_in rf_out iref enable vdd 0 nipdrive
xsupply sup vdd 0 bench_supply
vsup sup 0 dc {vdd}
xiref iref gd vdd iref_mirror
iset gd 0 dc 500u

* Hold enable high from the bench source through a register's 1 kohm
* A register runs on its own supply, so enable stays off the ripple of vdd.
renable sup enable 1k

* 50 ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* Sweep the band for gain and match
sp lin 85 2.4e9 2.484e9 
let s11db = db(S_1_1)
let s21db = db(S_2_1)
meas sp gain_db find s21db at=2.42e9
let s11_max_db = vecmax(s11db)
echo "s11_max_db = $&s11_max_db"

* Sweep 10 MHz to 10 GHz for stability
sp lin 1000 10e6 10e9
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let kf = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2*mag(S_1_2*S_2_1))
let muf = (1 - mag(S_1_1)^2) / (mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))
let k_min = vecmin(kf)
let mu_min = vecmin(muf)

* Locate each minimum by a mask on the sweep, not by meas
let at_k_min = kf le k_min
let at_mu_min = muf le mu_min
let k_min_ghz = vecmax(real(frequency) * at_k_min) / 1e9
let mu_min_ghz = vecmax(real(frequency) * at_mu_min) / 1e9
echo "k_min = $&k_min"
echo "k_min_ghz = $&k_min_ghz"
echo "mu_min = $&mu_min"
echo "mu_min_ghz = $&mu_min_ghz"
rusage time
.endc
.end
