* loop: loop gain of the replica bias loop by double injection
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/amplifier.spice

* Amplifier blocks as in nipdrive, with the loop opened between bias_node and follow_gate
xbalun_in rf_in gate_p gate_n cs_bias 0 balun_in
xdut gate_p gate_n drain_p drain_n source_p source_n cg_ref cg_gate cs_bias iref bias_node follow_gate rep_source enable vdd 0 nipdrive_core
renable sup enable 1k
xcg_bias cg_ref cg_gate vdd 0 cg_bias
xfeedback_p drain_p gate_p 0 feedback
xfeedback_n drain_n gate_n 0 feedback
xbalun_out drain_p drain_n vdd rf_out 0 balun_out

* Load both RF ports with 50 ohm
rsource rf_in 0 50
rload rf_out 0 50

* Supply and reference current
xsupply sup vdd 0 bench_supply
vsup sup 0 dc {vdd}
xiref iref gd vdd iref_mirror
iset gd 0 dc 500u

* Inject in series (voltage) or into follow_gate (current), one at a time
.param voltage_run=1
vinject follow_gate bias_node dc 0 ac {voltage_run}
iinject 0 follow_gate dc 0 ac {1 - voltage_run}

.control
set num_threads=1
save v(bias_node) v(follow_gate) i(vinject)
echo "loop: double injection between bias_node and follow_gate, 10 kHz to 10 GHz"

* Run the voltage injection
ac dec 40 10k 10g
let tv = -v(bias_node) / v(follow_gate)

* Run the current injection at the same break
alterparam voltage_run=0
reset
ac dec 40 10k 10g

* Combine both into the loop gain
* i(vinject) flows from follow_gate to bias_node, so the current into the
* follower side is the injected 1 A less it.
let ti = i(vinject) / (1 - i(vinject))
let loop_gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi

* Find the unity crossing
* A failed meas keeps its old value, so ugf_hz starts at -1, and no figure is
* printed unless the gain starts above unity with negative feedback (phase
* near 0), falls through unity once and stays below it up to 10 GHz.
let gain_10khz_db = loop_db[0]
let phase_10khz_deg = loop_phase[0]
echo "phase_10khz_deg = $&phase_10khz_deg"
let ugf_hz = -1
if gain_10khz_db > 0 & abs(phase_10khz_deg) < 90
  meas ac ugf_hz when loop_db=0 fall=1
end
if ugf_hz > 0
  let beyond = real(frequency) gt 1.1 * ugf_hz
  let late_peak_db = vecmax(loop_db * beyond - 1000 * (1 - beyond))
  echo "gain_10khz_db = $&gain_10khz_db"
  echo "late_peak_db = $&late_peak_db"
  if late_peak_db < 0
    meas ac phase_at_ugf_deg find loop_phase at=$&ugf_hz
    let pm_deg = 180 + phase_at_ugf_deg
    let ugf_mhz = ugf_hz / 1e6
    echo "pm_deg = $&pm_deg"
    echo "ugf_mhz = $&ugf_mhz"
  else
    echo "loop: the loop gain rises above unity again beyond the crossing, so no margin is given"
  end
else
  echo "loop: no unity-gain crossing of a negative loop, loop gain at 10 kHz $&gain_10khz_db dB"
end
rusage time
.endc
.end
