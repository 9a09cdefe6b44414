* offstate: pin currents with enable held low and the reference on
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/amplifier.spice

* Load both RF ports with 50 ohm
xdut rf_in rf_out iref_pin enable vdd_pin 0 nipdrive
rsource rf_in 0 50
rload rf_out 0 50

* Hold enable low through a register's 1 kohm
renable enable 0 1k

* Ramp the supply from 0 to vdd in 1 us
* Every source starts at zero, so the operating point is trivial and can't
* fall back to a transient one. The off state is reached by the ramp.
vsup sup 0 pwl(0 0 1u {vdd})
xsupply sup vdd 0 bench_supply
vmeas_vdd vdd vdd_pin dc 0

* Feed iref through the kit pfet mirror, as the idle bench does
iset gd 0 pwl(0 0 0.5u 0 1.5u 500u)
xiref iref_out gd vdd iref_mirror
vmeas_iref iref_out iref_pin dc 0

.control
set num_threads=1
save vdd iref_pin vmeas_vdd#branch vmeas_iref#branch
echo "offstate: supply ramp to 1 us, reference ramp to 1.5 us, enable low, averaged from 2.5 to 3 us"
tran 1n 3u
write offstate.raw

* Average the settled end
meas tran ivdd avg vmeas_vdd#branch from=2.5u to=3u
meas tran iref avg vmeas_iref#branch from=2.5u to=3u

* Print only from a whole run
* meas averages a window past the end of the run as zero, which would pass.
let stop_s = time[length(time) - 1]
if stop_s < 2.999u
  echo "Error: the run stopped at $&stop_s s, before the end of the averaging window"
else
  let off_vdd_ua = ivdd * 1e6
  let off_iref_ua = iref * 1e6
  let off_current_ua = (abs(ivdd) + abs(iref)) * 1e6
  echo "off_vdd_ua = $&off_vdd_ua"
  echo "off_iref_ua = $&off_iref_ua"
  echo "off_current_ua = $&off_current_ua"
end
rusage time
.endc
.end
