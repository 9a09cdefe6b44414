* Tone bench: nipdrive between a 50 ohm source and a 50 ohm load
.include "$HEADER"
.include "$NETLIST"
$UPPER

* Amplifier with its supply and reference current
xdut rf_in rf_out iref_pin enable vdd_pin 0 nipdrive
xsupply sup vdd 0 bench_supply
vsup sup 0 dc {vdd}
xiref iref gd vdd iref_mirror
iset gd 0 dc 500u

* Hold enable high from the bench source through a register's 1 kohm
* A register runs on its own supply, so enable stays off the ripple of vdd.
renable sup enable 1k

* Measure the current into the vdd and iref pins, as the idle bench does
vmeas_vdd vdd vdd_pin dc 0
vmeas_iref iref iref_pin dc 0

* Two tones in series behind the source resistance
* Both start at zero amplitude; the measurement sets each with alter.
vtone1 src mid dc 0 ac 1 sin(0 0 $F1)
vtone2 mid 0 dc 0 sin(0 0 $F2)
rsource src rf_in 50
rload rf_out 0 50

* Tighten the Newton tolerance because IMD3 sits 30 to 50 dB under the tones
.options reltol=1e-4
.end
