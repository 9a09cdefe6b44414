* powerdown: enable edges with a 2.42 GHz tone and device peaks
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/amplifier.spice

* Amplifier between 50 ohm ports
xdut rf_in rf_out iref_pin enable vdd_pin 0 nipdrive
rsource src rf_in 50
rload rf_out 0 50
vsup sup 0 dc {vdd}
xsupply sup vdd 0 bench_supply
vmeas_vdd vdd vdd_pin dc 0
iset gd 0 dc 500u
xiref iref_out gd vdd iref_mirror
vmeas_iref iref_out iref_pin dc 0

* Drive enable from a register through 1 kohm
* The first run starts in power-down and keeps the amplifier on for 200 ns,
* twice the slowest turn-on seen at any corner on the schematic. The two runs
* at the rated input take one edge each, from an operating point on the
* other side of it, because they need a finer step.
.param start_high=0 tone_at=10n rise_at=30n fall_at=230n edge=200p
venable register 0 pwl(0 {start_high * vdd} {rise_at} {start_high * vdd} {rise_at + edge} {vdd} {fall_at} {vdd} {fall_at + edge} 0)
renable register enable 1k

* One tone at -14 dBm available, or at -3.43 dBm, above the rated input
.param pav_dbm=-14
vtone src 0 dc 0 sin(0 {sqrt(8 * 50 * 1e-3 * pow(10, pav_dbm / 10))} 2.42e9 {tone_at})

.options reltol=1e-4

.control
set num_threads=1

* Run at -14 dBm for the turn-on and turn-off
* The output level is read from 10-cycle coherent windows against the
* settled level of the same run, so a 20 ps step and a reltol of 1e-3 are
* enough. At ss_cold on the schematic they give the same edge times as 2 ps
* and 1e-4.
echo "powerdown: -14 dBm from 10 ns, enable up at 30 ns and down at 230 ns"
save v(rf_out) v(src) v(enable)
option reltol=1e-3
tran 20p 270n 0 20p
rusage time
write powerdown_turn.raw
destroy all

* Run the rising edge at the rated input and keep every node for the peaks
* A 10 ps step reads the CG's V_DS 6.6 mV high in the on state at ss_cold on
* the schematic, 5 ps 1.9 mV and 2 ps 0.2 mV, against 1 ps. The largest
* peaks come in the on state and on the falling edge, so only that run takes
* 5 ps. A reltol of 1e-3 moves no peak by more than 0.1 mV there.
echo "powerdown: -3.43 dBm from 2 ns, enable up at 22 ns, every node saved"
alterparam pav_dbm=-3.43
alterparam tone_at=2n
alterparam rise_at=22n
alterparam fall_at=1
reset
option reltol=1e-3
save all
tran 10p 142n 0 10p
rusage time
write powerdown_rise.raw
destroy all

* Run the falling edge at the rated input from the on state
* The tone shifts the bias a little, which leaves the output 0.005 dB short
* of its settled level when enable falls at 42 ns.
echo "powerdown: -3.43 dBm from 2 ns, enabled from the start, enable down at 42 ns, every node saved"
alterparam start_high=1
alterparam rise_at=1n
alterparam fall_at=42n
reset
option reltol=1e-3
save all
tran 5p 67n 0 5p
rusage time
write powerdown_fall.raw
.endc
.end
