# Measurement package

The Python package `nipdrive` reads ngspice raw files, measures tones by a coherent DFT, and runs the tone benches and the sweeps around the amplifier. It needs Python 3.11 and these packages from PyPI.

| Package | Used for |
|---|---|
| numpy | arrays and the FFT of each record |
| scipy | cubic-spline resampling of transient records |
| matplotlib | the plots of `make zenv` and `make kfactor` |
| scikit-rf | the two-port of `make kfactor`, its Rollett K and the Touchstone file |
| pytest | the test suite |

The raw-file reader is part of the package. It reads binary and ASCII files, with real or complex data and several plots in one file. A file that is cut short, has a garbled header or data, or holds a value that is not finite raises `RawFileError`, and a vector that the plot lacks raises `MissingVector`. No partial data is ever returned.

## Tone measurement

Every record is coherent. One tone at 2.42 GHz is measured over 121 cycles (50 ns), and two tones at 2.41 and 2.43 GHz over 100 ns, so that each tone and each IMD3 product falls on its own 10 MHz bin. Each record starts after 20 ns of settling, which let the tone powers settle within 0.002 dB in a check at tt on the schematic with an earlier tuning of the baluns. The transient runs with a fixed 1 ps step (TMAX) and `reltol=1e-4`, and the record is resampled onto a uniform grid by a cubic spline through the simulator's own points before the FFT. No window is applied. In the same check, halving or doubling the step moved an IMD3 product near -52 dBc by less than 0.1 dB.

Powers are those of a sine into 50 ohm, |V|^2 / 100 in watts for a peak amplitude V. The input power is the available power of the source, |E|^2 / 400 for a peak EMF E behind 50 ohm, and it is measured from the EMF node of each run. Gain is output power against available input power.

IMD3 is defined as follows. The lower sideband is the power at 2 f1 - f2 and the upper sideband the power at 2 f2 - f1, each in dBc against the mean of the two tone powers in dBm. The IMD3 figure is the worse of the two, and the asymmetry is |lower - upper| in dB. Because both sidebands share one reference, the asymmetry is the plain difference of the two products.

## Benches run by signoff

| Bench | How it runs | Figures |
|---|---|---|
| carrier | deck `benches/carrier.sp`, then `python3 -m nipdrive.carrier` | `gain_db` (also `pout_dbm`, `pav_dbm`) |
| compress | `python3 -m nipdrive.compress` | `op1db_dbm`, `vds_peak_v`, `pae_pct` (also `ip1db_dbm`, `gain_small_db`, `vgd_peak_v`, `vgs_peak_v`, `pdc_mw`) |
| twotone | `python3 -m nipdrive.twotone` | `imd3_dbc`, `asym_db`, `imd3_lower_dbc`, `imd3_upper_dbc`, `pout_tone_dbm` (also `pav_tone_dbm`) |
| powerdown | deck `benches/powerdown.sp`, then `python3 -m nipdrive.powerdown` | `turn_on_ns`, `turn_off_ns`, `vds_peak_v`, `vgd_peak_v`, `vgs_peak_v` (also the device of each peak) |
| offstate | deck `benches/offstate.sp` | `off_current_ua` (also `off_vdd_ua`, `off_iref_ua`) |

The powerdown deck runs three transients in one ngspice session and writes a raw file of each. The first starts in power-down with a -14 dBm tone from 10 ns, raises enable at 30 ns and drops it at 230 ns (20 ps step). The output level is read by the package's coherent DFT over back-to-back 10-cycle windows (4.13 ns), and turn-on runs from enable crossing vdd/2 at the pin to the end of the first window of the last stretch within 0.5 dB of the level of the last 40 ns of the on segment, which must itself hold within 0.05 dB. Turn-off is read the same way against the on level less 30 dB. The other two runs drive -3.43 dBm, 0.58 dB above the rated input, one through the rising edge from power-down (10 ps step) and one through the falling edge from the on state (5 ps step), and save every node. The post script takes the peak V_DS, V_GD and V_GS of every MOS of the netlist over power-down, both edges and the on state, each phase resampled on a 1 ps grid. A missing or cut record, an operating point that fell back to a transient, a wrong edge, or an output that never settles or never turns on fails the bench with no figure printed.

The offstate deck holds enable low through 1 kohm and ramps the supply from 0 to vdd over 1 us, with the bench reference ramping to 500 uA through `iref_mirror` from 0.5 to 1.5 us, as in the idle bench. Every source starts at zero, so the operating point can't fail and fall back to a transient one. The off current is the sum of the magnitudes of the vdd and iref pin currents, each averaged from 2.5 to 3 us. The row off_current runs it at -40 and 125 C at every corner, because leakage is worst in fast silicon at 125 C, which none of the five corners holds. At ff_cold's supply and 125 C the two averages of 2 to 2.5 us and 2.5 to 3 us differ by 0.12%. At ss_cold the vdd current is still falling at 3 us from a few tens of nA, so the figure there is an upper bound.

The carrier deck runs in its own run folder and writes `carrier.raw` there with `write`. The post script reads it from `$SIGNOFF_DIR`, and it refuses a file older than the run's deck.

The compress and twotone benches write their deck from `benches/tone_bench.sp`, which includes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and the upper levels from the project root. Each bench drives one ngspice process in pipe mode, so every analysis of a mismatch sample sees the same draw. Before each analysis the circuit is reset, because an operating point that follows a transient in the same ngspice session is wrong when coupled inductors are present (the drains fall to 0 V). A reset keeps the mismatch sample. The tone amplitudes are then set with `alter`.

The compress bench measures the small-signal gain at -30 dBm available and then finds 1 dB of compression by a secant search. A compression of c dB is taken as y = ln(1 - 10^(-c/20)), which is a straight line of slope ln(10)/10 against the drive in dBm when the gain falls by a cubic term alone, and which is nearly straight for this amplifier. The first run is at the drive where the linear output would be +9 dBm. From one compressed run the next drive follows on the cubic slope, and from two or more on the secant through the last two, each move held to 6 dB. These runs save only the tone, source and supply vectors. Once two compressed runs guide the secant, each run saves every transistor node from time 0, and the first run within 0.01 dB of 1 dB of compression is the final one. It reports the output power of that run as `op1db_dbm`. It took four transients at every corner run so far on the extracted core (tt and ss_cold_hv in `make compress-compare`, ff_cold, ss_cold and ss_cold_hv in `make loadpull`). The bench fails when compression falls as the drive rises, and when seven transients do not land within 0.01 dB.

The tolerance is tight because compression grows slowly near P1dB, by about 0.2 dB per dB of drive at tt on the schematic (0.71 dB at -6 dBm available and 1.08 dB at -4 dBm in `python3 -m nipdrive.compress --corner tt --search stepped` on the circuit at 8ad59dd). An error of 0.01 dB of compression is 0.05 dB of drive, which moves the peak V_DS by about 4 mV.

`--search stepped` runs the earlier search, which is kept for comparison: 2 dB steps from the level that gives +4 dBm of linear output until 1 dB of compression is bracketed, three halvings of the bracket, and a final run at the drive that linear interpolation puts at 1 dB, all with every node saved. Expect about ten transients. Outside signoff it runs in build/nipdrive/compress-stepped/CORNER.

`make compress-compare` runs both searches on the extracted core at tt and ss_cold_hv in one run, two at a time, and writes doc/data/compress_compare.csv. The run below was made from a clean tree on the merged netlist of the repaired core, while other record runs shared the machine. The CPU is the bench's own `cpu_s` (ngspice and Python).

| Corner | Search | Transients | P1dB | Peak V_DS | CPU |
|---|---|---|---|---|---|
| tt | stepped | 10 | 9.925 dBm | 1.8254 V | 243 s |
| tt | secant | 4 | 9.932 dBm | 1.8254 V | 102 s |
| ss_cold_hv | stepped | 11 | 10.058 dBm | 1.9158 V | 277 s |
| ss_cold_hv | secant | 4 | 10.097 dBm | 1.9160 V | 99 s |

The secant search lands within 0.039 dB of the stepped P1dB and 0.2 mV of its peak V_DS, and its longest corner takes 0.37 of the stepped search's CPU. It stops within 0.01 dB of 1 dB of compression, against the stepped search's final interpolated run, which is where the difference comes from.

The last run is saved from time 0, not only over its record, and gives the peak voltages and the DC power.

| Figure | Definition |
|---|---|
| `vds_peak_v` | largest \|V_D - V_S\| of any MOS over the whole last run |
| `vgd_peak_v` | largest \|V_G - V_D\| of any MOS over the whole last run, drain taken from the voltages |
| `vgs_peak_v` | largest \|V_G - V_S\| of any MOS over the whole last run, source taken from the voltages |
| `pdc_mw` | bench source voltage times the mean current into the amplifier's vdd and iref pins over the record |
| `pae_pct` | 100 (P_out - P_av) / P_dc |

The peaks cover every MOS of the netlist that signoff simulates (dummies, the mirror and the bench's reference mirror included), and the progress text names the device that holds each one. It also gives each peak within the amplifier alone, because the bench mirror's pfets hold the largest V_GD or V_GS at some corners. Magic names the two diffusions of an extracted device in no set order, so for V_GD and V_GS the source is taken at each time point as the lower diffusion of an n-type device and the higher one of a p-type device. The type follows from the bulk, which lies at or below both diffusions of an n-type device and at or above both of a p-type one (within 50 mV on average), and a device that fits neither stops the run. The pin currents come from the zero-volt sources `vmeas_vdd` and `vmeas_iref` of the tone bench, as in the idle bench. The bench source also feeds the reference mirror's diode and recharges the board capacitor after the drive starts, so its current is not used. At tt it reads 0.55 mW above `pdc_mw` at P1dB.

The twotone bench takes the first drive from an AC gain at both tones and then runs at most three transients until the mean output per tone is within 0.1 dB of -6 dBm. Each later drive is corrected on the measured slope of output against drive.

You can run either bench outside signoff with `--corner`, in build/nipdrive/BENCH/CORNER. Both benches print their CPU time (`cpu_s`, and `cpu_transient_max_s` for the longest transient) and exit non-zero when a simulation fails or a figure can't be made.

## Load mismatch

`make loadpull` drives the amplifier into loads away from 50 ohm and records the peak voltages of every device, which gives the rated input its limits when the output is mismatched. It runs on the extracted core at ff_cold, ss_cold and ss_cold_hv, the corners with the highest peaks in `make overdrive`. `make loadpull-crossing` runs the same record at the crossing of ss, 1.89 V, -40 C with high passives, which sets the rated input.

Each load is a lossless 50 ohm line (an ngspice T element) ahead of a resistor of 100 ohm for a VSWR of 2:1 or 150 ohm for 3:1, in place of the tone bench's 50 ohm load. The third circle, of reflection 1, leaves the line's end open (1 Gohm, which gives the node a DC path), so it holds the open load at 0 degrees and the short at 180 degrees. An open load is what a PA that is switched off first presents. Sixteen line lengths from 1/32 to 1/2 of a wavelength at 2.42 GHz (12.9 to 206.6 ps) place the reflection 22.5 degrees apart around each circle. Eight were too few: at low drive the open circle's worst load lies at 22.5 degrees, between two of them. The fixture is ideal because it is not part of the IP. A half-wavelength line repeats the resistor at every harmonic of the carrier as well, so the 0 degree load is the bare resistor. The output power is the power in the resistor, and on the open circle it is nil.

Each corner first finds its 50 ohm P1dB drive with the compress bench's secant search. Every load then runs at that drive and at the rated input (the absolute maximum input of doc/datasheet.md, read when the run starts). For each circle over the limit at the rated input, rounds follow. A round halves the drive four times at the phase that is over 1.98 V at the least input, between the highest drive known to keep every device of that phase within the limit and that input. Where no such drive is known, it tries 10 dB and then 20 dB down in the first round, and 2 dB and then 10 dB down later. The round then runs every other phase of the circle at the highest drive that the halving found within the limit. A phase still over the limit there starts the next round. After four rounds a circle not settled fails. Each corner is then run into 50 ohm at every derated input that the rating gives, so that the rating can state the output power there. A device is within the limit when both its V_DS and its V_GD stay at or below 1.98 V. Every MOS of the amplifier counts, dummies and power-down switches included, but not the bench's reference mirror.

The mismatched runs last 30.3 ns (20 ns of settling and 25 cycles), with the peaks taken over the whole run. The row `p1db short` repeats each corner's 50 ohm P1dB drive on that record beside the search's own 70.0 ns run, so that the two records can be compared. The rows `confirm` are the other phases run at a bisected drive. The line gets `rel=100 abs=100`, which stops it from setting a breakpoint at every slope change of its delayed wave. With the defaults, the 2:1 load at 0 degrees stopped ngspice at 5.3 ns with a timestep too small, and the fixed 1 ps step holds the accuracy without those breakpoints.

The runs recorded in doc/data/loadpull.csv and doc/data/loadpull_crossing.csv were made by `make loadpull` and `make loadpull-crossing` on the extracted core (the merged netlist that signoff simulates) from clean clones of e1eb491, driven at -4.01 dBm, with enable driven from the bench source. The three corners took 524 runs, 2744 s of CPU and 621 s of wall time with five runs at once; the crossing took 182 runs, 938 s of CPU and 376 s with three. The table gives the worst peak of each circle over its sixteen phases at the rated input, with its device and phase, and the range of power delivered to the resistor. On the open circle that power is nil, because the resistor is the 1 Gohm that holds the open end. The CG is the CG pair of one side (xdut.xcore.x0 on the n side, x5 on the p side of the merged netlist), and the enable inverter pfet is x22 (xinv_p of circuit/mirror.spice). The crossing is ss, 1.89 V, -40 C with high passives.

| Corner | Load | Drive | Output power | Peak V_DS | Peak V_GD |
|---|---|---|---|---|---|
| ff_cold | 50 ohm | P1dB | 8.30 dBm | 1.907 V, enable inverter pfet | 1.902 V, enable inverter pfet |
| ff_cold | 50 ohm | rated | 10.89 dBm | 1.918 V, enable inverter pfet | 1.912 V, enable inverter pfet |
| ff_cold | 2:1 | rated | 9.69 to 10.99 dBm | 2.157 V, CG n at 22.5 degrees | 1.927 V, enable inverter pfet at 112.5 degrees |
| ff_cold | 3:1 | rated | 8.60 to 10.48 dBm | 2.280 V, CG n at 22.5 degrees | 1.933 V, enable inverter pfet at 112.5 degrees |
| ff_cold | open | rated | | 2.627 V, CG p at 337.5 degrees | 2.213 V, CG p at 337.5 degrees |
| ss_cold | 50 ohm | P1dB | 9.18 dBm | 1.735 V, enable inverter pfet | 1.728 V, enable inverter pfet |
| ss_cold | 50 ohm | rated | 10.54 dBm | 1.875 V, CG n | 1.739 V, enable inverter pfet |
| ss_cold | 2:1 | rated | 9.44 to 10.11 dBm | 2.212 V, CG p at 45 degrees | 1.748 V, enable inverter pfet at 292.5 degrees |
| ss_cold | 3:1 | rated | 8.30 to 9.31 dBm | 2.348 V, CG n at 45 degrees | 1.753 V, enable inverter pfet at 292.5 degrees |
| ss_cold | open | rated | | 2.713 V, CG n at 315 degrees | 2.149 V, CG n at 0 degrees |
| ss_cold_hv | 50 ohm | P1dB | 10.10 dBm | 1.916 V, enable inverter pfet | 1.910 V, enable inverter pfet |
| ss_cold_hv | 50 ohm | rated | 10.02 dBm | 1.916 V, enable inverter pfet | 1.910 V, enable inverter pfet |
| ss_cold_hv | 2:1 | rated | 8.55 to 10.32 dBm | 2.270 V, CG n at 22.5 degrees | 1.924 V, enable inverter pfet at 90 degrees |
| ss_cold_hv | 3:1 | rated | 7.35 to 9.86 dBm | 2.426 V, CG n at 22.5 degrees | 1.929 V, enable inverter pfet at 90 degrees |
| ss_cold_hv | open | rated | | 2.790 V, CG n at 0 degrees | 2.182 V, CG p at 337.5 degrees |
| crossing | 50 ohm | P1dB | 9.70 dBm | 1.916 V, enable inverter pfet | 1.908 V, enable inverter pfet |
| crossing | 50 ohm | rated | 10.78 dBm | 1.929 V, enable inverter pfet | 1.915 V, enable inverter pfet |
| crossing | 2:1 | rated | 9.64 to 10.37 dBm | 2.269 V, CG p at 45 degrees | 1.924 V, enable inverter pfet at 292.5 degrees |
| crossing | 3:1 | rated | 8.51 to 9.53 dBm | 2.414 V, CG p at 45 degrees | 1.929 V, enable inverter pfet at 292.5 degrees |
| crossing | open | rated | | 2.821 V, CG p at 337.5 degrees | 2.263 V, CG n at 22.5 degrees |

Into 50 ohm every device stays within 1.98 V at the rated input, the highest being the enable inverter pfet at 1.929 V (the crossing), whose source sits on cg_ref with the supply's 2f0 ripple. On every mismatched circle the CG exceeds 1.98 V at the rated input at every corner, by up to 0.84 V into the open circle (2.821 V at the crossing). The CG peaks on the high-impedance side of each circle, from 315 to 45 degrees (at 0 degrees the line repeats the bare 100 ohm, 150 ohm or open end), because its drain swing grows with the load while its gate sits at V_CG. The short, at 180 degrees on the open circle, stays within the limit.

The rating comes from doc/data/loadpull_rating.csv and doc/data/loadpull_crossing_rating.csv, which the two targets write and `make loadpull-rating` writes again from doc/data/loadpull.csv alone. For each circle it takes the highest input that was run at every phase with every device within 1.98 V, with no phase over the limit at any lower input. The phase that sets it is the one over the limit at the least input above it, and the limit is interpolated between that phase's two runs. The rating for any load is the least of these inputs over the 50 ohm load and the three circles, and the corner `every` takes the least over corners. Each entry gives the output power into 50 ohm at its input (`matched_output_dbm`, the least over corners for `every`), and an entry whose input has no 50 ohm run fails. A case that failed, or a circle with a phase missing, leaves its circle, its corner's `any` entry and the `every` entries unrated. It is given on V_DS alone, as the vds_peak row judges, and on the larger of V_DS and V_GD, which here agree. The worst phase at the rated input is given beside the phase that sets the rating, because they differ on the open circle.

| Load | Corner | Worst phase at the rated input | Peak there | Phase that sets the rating | Largest input run within 1.98 V | Limit reached, interpolated | Output into 50 ohm there |
|---|---|---|---|---|---|---|---|
| 50 ohm | ff_cold | | 1.918 V | | -4.01 dBm (the rated input) | not reached | 10.89 dBm |
| 50 ohm | the crossing | | 1.929 V | | -4.01 dBm (the rated input) | not reached | 10.78 dBm |
| 2:1 | ss_cold | 45 degrees | 2.212 V | 45 degrees | -7.86 dBm | -7.45 dBm | 7.43 dBm |
| 2:1 | the crossing | 45 degrees | 2.269 V | 45 degrees | -8.08 dBm | -7.84 dBm | 7.37 dBm |
| 3:1 | ss_cold | 45 degrees | 2.348 V | 45 degrees | -9.91 dBm | -9.55 dBm | 5.60 dBm |
| 3:1 | the crossing | 45 degrees | 2.414 V | 45 degrees | -10.24 dBm | -9.85 dBm | 5.43 dBm |
| open circle | ss_cold | 315 degrees | 2.713 V | 22.5 degrees | -14.45 dBm | -14.32 dBm | 1.36 dBm |
| open circle | the crossing | 337.5 degrees | 2.821 V | 22.5 degrees | -14.60 dBm | -14.55 dBm | 1.32 dBm |

The rows give, for each load, the sign-off corner with the least input and the crossing. The crossing sets every mismatched rating. Over the three sign-off corners alone the least inputs are -7.86, -9.91 and -14.45 dBm, with 6.61, 4.74 and 0.43 dBm into 50 ohm there, the least over the corners at each input. The other corners' limits, from doc/data/loadpull_rating.csv, are -6.50 and -7.14 dBm at 2:1 (ff_cold and ss_cold_hv, both at 22.5 degrees), -8.58 and -9.01 dBm at 3:1, and -12.76 dBm (ff_cold, 337.5 degrees) and -13.39 dBm (ss_cold_hv, 0 degrees) on the open circle. So the rated input holds into 50 ohm only. The available input must stay at or below -8.08 dBm into a load within 2:1, -10.24 dBm within 3:1, and -14.60 dBm for any load. The derated inputs are the highest drives that ran within the limit at every phase, so they are conservative by at most the last bisection step at the setting phase. Loads between the sixteen phases were not run.

`make loadpull-off` runs the mismatched loads with enable pulled low through the register's 1 kohm, at the same three corners. Its record (doc/data/loadpull_off.csv, made at b730033) holds eight phases a circle, 24 loads, at -3.43 dBm, the rated input when it was made. The CS pair is then off, so no device rises above its supply: the largest peak is 1.890 V, the follower's V_DS at ff_cold, which is vdd itself. Pulling enable low is therefore as safe as lowering the drive when the load can go reflective.

## Stability benches

The replica bias loop and the core's common mode are checked by two plain decks, and the sparam deck locates its stability minima.

| Bench | Deck | Figures | Row |
|---|---|---|---|
| loop | `benches/loop.sp`, two AC runs from 10 kHz to 10 GHz | `pm_deg`, `ugf_mhz` (also `gain_10khz_db`, `late_peak_db`) | loop_phase_margin, at least 60 degrees, and loop_unity_gain, at most 250 MHz |
| kick | `benches/kick.sp`, power-up transient to 2.15 us | `kick_decay_pct` (also each ratio and `weakest_kick_mv`) | cm_kick_decay, at most 1% |
| sparam | `benches/sparam.sp` | `k_min_ghz`, `mu_min_ghz` beside `k_min` and `mu_min` | none of their own |

The loop deck wires the amplifier's blocks itself, as in circuit/nipdrive.spice, but leaves iref and follow_gate apart. The voltage source `vinject` joins them (positive at follow_gate), and the current source `iinject` drives follow_gate. The first AC run injects the voltage and the second, after `alterparam` and `reset`, injects the current. The loop gain is then

T = (T_v T_i - 1) / (T_v + T_i + 2), with T_v = -v(iref) / v(follow_gate) and T_i = i(vinject) / (1 - i(vinject)).

The unity-gain frequency is the first downward crossing of 0 dB, and `pm_deg` is 180 degrees plus the continuous phase of T there. The deck prints neither figure when the gain at 10 kHz is below unity or more than 90 degrees from 0 in phase (positive feedback), when there is no crossing, or when the gain rises above unity again beyond 1.1 times the crossing. signoff then reports the row as not measured. The combination was checked on a loop of a transconductor and two RC loads with a known loop gain, which it reproduced within 1e-14. In a copy of the project with the replica CS gate moved from the follower to cs_bias, `pm_deg` fell to 21 degrees at tt on the schematic. Note that the phase margin hardly depends on the 3.2 pF compensation MIM (85 degrees with it cut a hundredfold, at a unity gain of 1.4 GHz), so `ugf_mhz` is the figure that shows that capacitor.

The kick deck powers the amplifier up as the idle deck does, with no RF. At 2.0 us it drives 1 mA for 1 ns (100 ps edges) into both CS drains (xdut.source_p and xdut.source_n), and at 2.1 us the same pulse into xdut.cg_gate. For each pulse it takes the peak-to-peak of the drain common mode, (v(xdut.drain_p) + v(xdut.drain_n)) / 2, and of cg_gate over the first 10 ns and from 20 to 40 ns after the pulse starts. `kick_decay_pct` is the largest of the four late-to-first ratios. If any pulse moves a watched node by less than 1 uV, no figure is printed. A well-damped core leaves only the slow tail of the bias loop and the cs_bias filter (about 0.1% at tt). In copies of the project, the replica CS gate moved from the follower to cs_bias (21 degrees of phase margin) gave 1.6%, and a ring at 300 MHz with a Q of 8 hung on cg_gate gave 4.6%. A sustained oscillation gives about 100%. The figure is small against its unit, so the bench lists it in `as_printed`.

The sparam deck reports the frequency of each minimum over the 1000-point sweep from 10 MHz to 10 GHz (10 MHz apart). A minimum at 10 GHz lies at the sweep's edge, so the true minimum may lie above it.

## Model bench

The model bench (`python3 -m nipdrive.model`, a command bench of signoff/nipdrive.toml) compares the Verilog-A model of models/nipdrive.va with the whole amplifier. At the corner that signoff gives it, it does four things, all from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

1. The network run (`network.sp`) takes the operating point of the whole amplifier and its AC response, at 2.42 GHz, 20 MHz and 4.84 GHz, to 1 V of source EMF and to 1 A injected into the p-side CS drain (xdut.source_p). The CS pair's own g_m and g_ds are then taken out of the loop, which leaves the loads that the model's drain current works into.
2. The block run (`block.sp`) simulates one CS half on its own (the p-side instances of circuit/cascode_pair.spice) at the amplifier's V_GS and V_DS, over a 25 by 25 grid of (v_gs, v_ds). The grid reaches 1.3 times the linear orbit at -3 dBm per tone on each axis (162 and 153 mV at tt in `make coeffs CORNER=tt` on the schematic amplifier).
3. The six coefficients of i_ds = g_m1 v_gs + g_m2 v_gs^2 + g_m3 v_gs^3 + g_d1 v_ds + g_d2 v_ds^2 + g_md v_gs v_ds are fitted by least squares over that grid. The fit prints its condition number (regressors scaled to unit length), its residual and each coefficient's standard error, and it refuses points whose condition number exceeds 100. An orbit like the amplifier's own at -6 dBm, v_ds = -0.9 v_gs with 7 degrees of phase between them, gives about 300 (tests/test_coeffs.py), while the grid gives 4.8 at tt (`make coeffs CORNER=tt`, schematic amplifier).
4. The model runs two-tone transients at -6 and -3 dBm per tone, and the whole amplifier runs the twotone bench's own measurement at -6 dBm. Both are measured by the same coherent DFT.

| Figure | Definition |
|---|---|
| `imd3_error_db` | \|model - transistors\| of the worse IMD3 sideband at -6 dBm per tone (row model_agreement) |
| `imd3_m3_dbc` | the model's worse IMD3 sideband at -3 dBm per tone (row model_imd3_m3) |
| `imd3_model_dbc`, `imd3_transistors_dbc` | the two figures behind `imd3_error_db` |
| `imd3_cubic_dbc`, `imd3_envelope_dbc`, `imd3_second_dbc`, `imd3_total_dbc` | the model's lower IMD3 product at -6 dBm per tone from third-order Volterra on its own equations: the g_m3 term, the terms that mix the carrier with the second-order voltage at f2 - f1 and at 2f0, and their phasor sum |
| `fit_condition`, `fit_residual_ua`, `gm3_sigma_pct` | the fit's condition number, rms residual and the standard error of g_m3 |

The bench stops when the model's orbit at -6 or -3 dBm leaves the fitted grid. The model holds both halves alike and takes its loads from the p side, so a circuit whose halves differ departs from it (the planted fault tests/faults/balun_out_coupling.patch).

In the model, each load is a complex value R + jX at the centre of its band (the carrier for the drive and the differential current, f2 - f1 and 2f0 for the common-mode current). It is realised as (R + X) x - 2X lag(x), where lag is a first-order low-pass at the band centre, so that no derivative of a signal in the loop is taken. The common-mode current is split at 311 MHz by two real poles, and the envelope and 2f0 branches are solved together so that the sum meets both loads exactly.

## Merged core netlist

Magic's netlist of the core has one transistor per finger, and each kit MOS adds five inner nodes (its body network and its drain and source resistances), so a transient of the extracted core costs several times the schematic's CPU. `make extract` therefore writes two netlists into build/extracted. nipdrive_core.spice is Magic's own, from `signoff extract`, and nipdrive_core_merged.spice is made from it by `python3 -m nipdrive.merge IN OUT`. Both configurations name the merged netlist as the core's `extracted` netlist, so signoff checks that it matches the schematic and holds at least half of Magic's wiring capacitance, and then simulates it in every row. The signoff step of `make test` runs `make extract` first, so a clean clone builds it.

The script joins fingers into one instance when they have the same model, gate, body, w, l and other parameters, and the same drain and source nets with the same areas and perimeters. The instance keeps the first finger's line and gains `m=N mult=N`. `m` multiplies the device, and `mult` enters the kit's mismatch sigma, which is scaled by 1/sqrt(l w mult), so the instance draws the spread of N fingers. With `m` alone the N copies would share one draw at the sigma of a single finger.

A finger written with drain and source swapped counts as the same finger only if its drain area and perimeter equal the other's source ones, and the other way round. This is safe because the kit's BSIM4 cards give only source-side junction and GIDL parameters, which the drain side takes too, so a device is symmetric once its areas follow its nets. A dummy whose larger outer strip lies on the other net is kept apart. Capacitors, resistors, MIMs and every other line are kept as Magic wrote them, and so is a finger that already carries `m` or `mult`. The script stops with an error, and leaves no output, on a line that it can't read: a parameter with no value, a transistor without four nodes or without w, l, ad, as, pd and ps, a device that is not the kit's, a statement outside the subcircuit, or a file that ends before `.ends`.

The carrier, idle and kick decks end with `rusage time equations`, so each run prints ngspice's analysis time and its number of circuit equations (the unknowns of the circuit, with the ground row counted).

`make merge-compare` runs carrier, idle and kick at tt, and idle and twotone with 20 mismatch samples at tt, on both netlists in one run. It writes two copies of signoff/nipdrive.toml into build/merge-compare, one without the `extracted` key (Magic's per-finger core) and one with it, and gives both two rows that gate nothing, so that the idle bench runs its samples. It records each bench's CPU and circuit equations, every figure as `signoff sim` printed it with the change in the bench's own print, and the mean, sigma, least and largest of ratio_p, ratio_n and asym_db over the samples. It fails when a figure of carrier, idle or kick differs between the netlists. The idle bench's rings (ring_out, ring_cm and ring_mv) are an exception, because a ring under ngspice's vntol of 1 uV is the solver's noise on a settled node and comes out differently from a different matrix. Two rings under that floor count as equal, and the record marks them `under vntol`. `make cpu-compare` runs every bench of the models configuration at each row's corners and samples, as `signoff run` does, on both netlists, and fails when the merged run takes more than a quarter of the per-finger run's CPU. The CPU of a deck is ngspice's analysis time summed over the deck's runs, and that of a command bench is its own `cpu_s`. Both targets write under doc/data only from a clean tree, and `--output` sends a trial run elsewhere.

## Make targets

| Target | What it does | Output |
|---|---|---|
| `make test` | pytest, `make layout`, `make gdscheck`, `make model`, `make junctions`, then `signoff run` on every configuration in signoff/ except the limits files | the verdicts |
| `make layout` | draws nipdrive_core from the kit's generators with layout/nipdrive_core.tcl | build/layout/nipdrive_core.mag and .gds |
| `make extract` | extracts the drawn core with capacitance only, then merges its parallel identical fingers into the netlist that signoff simulates | build/extracted/nipdrive_core.spice (Magic's) and nipdrive_core_merged.spice |
| `make layout-plot` | the layout picture, with KLayout's Python module | doc/layout.png |
| `make twotone CORNER=tt POUT=-6 SPACING=20e6 VIEW=schematic` | both IMD3 sidebands at one corner, with the bench's own code, on schematic transistors or (VIEW=extracted) on the extracted core. It writes nothing outside build/ | printed figures, runs in build/nipdrive/twotone/CORNER (twotone-extracted for that view), and the run's row in build/nipdrive/twotone.csv |
| `make twotone-record CORNER=tt POUT=-6 SPACING=20e6 VIEW=schematic` | the same run, recorded | the same, with the row in doc/data/twotone.csv in place of an earlier row of the same view, corner, output and spacing |
| `make schematic-rows` | `signoff sim` of sparam, compress and twotone with `--schematic` at every corner, the asymmetry over 20 mismatch samples at tt | doc/data/schematic_rows.csv |
| `make zenv RCG=200` | impedance at one CS drain (the CG source) from DC to 200 MHz and from 0.5 to 10 GHz, for the envelope (common mode) and the carrier (differential) | build/nipdrive/zenv/.../zenv_*.csv and .png, and `zenv_20mhz_ohm` |
| `make kfactor` | Rollett K and mu from 10 MHz to 10 GHz from an ngspice `.sp` run with 50 ohm ports | build/nipdrive/kfactor/CORNER/kfactor.csv, kfactor.png, nipdrive.s2p, and `k_min`, `mu_min` |
| `make rcg-sweep` | Z_env at 20 MHz and both IMD3 sidebands at -6 dBm per tone for R_CG of 140, 200, 500, 1000 and 2000 ohm at tt | doc/data/rcg_sweep.csv |
| `make vcg-sweep` | P1dB, small-signal gain and the peak V_DS, V_GD and V_GS of every device at P1dB for V_CG of 0.75 to 1.0 vdd at ff_cold, with V_CG from a source of its own at the top of the cg_bias filter in a copy of the netlist | doc/data/vcg_sweep.csv, and each device's peaks in vcg_sweep_devices.csv |
| `make overdrive` | from the P1dB input to 10 dB past it in 2 dB steps at ff_cold, ss_cold and ss_cold_hv: output power, peak V_DS, V_GD and V_GS with their device, and the shift of the mean cs_bias and cg_gate voltages against no drive | doc/data/overdrive.csv, overdrive_devices.csv, and overdrive_limit.csv with the largest input that keeps every V_DS within the vds_peak row (the absolute maximum input) |
| `make mismatch` | P1dB, each side's quiescent current, its ratio to iref, the replica V_DS error and DC power for mismatch samples 1 to 20 at tt (section tt_mm, `.option seed=N`), every analysis of a sample in one ngspice session | doc/data/mismatch.csv |
| `make iref-sweep` | the same figures with the bench reference at 450, 500 and 550 uA, at tt and ff_cold | doc/data/iref_sweep.csv |
| `make passives` | both IMD3 sidebands, output power and gain at -6 dBm per tone with typical and high passives, and with high passives on one group of elements at a time (its multiplier scaled by the measured high-to-typical ratio), on the transistors, supply and temperature of tt and of ss_hot | doc/data/passives.csv |
| `make crossings` | every plain deck of signoff/nipdrive.toml, its post included, once at each corner crossing (ff at 1.71 and 1.89 V and 125 C, ss at 1.89 V and -40 C with high passives, tt with high and with low passives, sf, fs), each figure judged against its row | doc/data/crossings.csv |
| `make off-current` | the offstate deck as `make crossings` runs it, at sf, fs and ff at 125 C, each at 1.71 and 1.89 V, judged against the off_current row | doc/data/off_current.csv |
| `make model` | compiles models/nipdrive.va with OpenVAF | build/model.osdi (never committed) |
| `make coeffs CORNER=tt TEMP=..` | the network and block runs of the model bench and the fit at one corner, its temperature replaced by `TEMP` if given; prints the coefficients with their standard errors, the condition number, the residual and the loads | build/coeffs/CORNER.spice (or CORNER_TEMPC.spice), the model card |
| `make model-sweep CORNER=tt VIEW=schematic` | the model's IMD3 from -15 to 0 dBm per tone, each orbit marked inside or outside the fitted grid | doc/data/model_twotone.csv |
| `make cg-width` | for the CG pair and the replica CG at 1, 2, 4, 8, 16 and 32 times their fingers, each with R_CG of 200 and 2000 ohm: C_gs,CG, \|Z_env\| at 20 MHz and both IMD3 sidebands at -6 dBm per tone on schematic transistors, beside the model's IMD3 and split on the same copy. Then the same at the CS g_m3 zero (iset set so that each side carries the zero's current) with the CG at 1, 4 and 16 times | doc/data/cg_width.csv, doc/data/gm3_zero.csv |
| `make touchstone` | S-parameters of the whole amplifier between 50 ohm ports at every corner, from an ngspice `.sp` run from 10 MHz to 10 GHz (10 MHz apart, 50 points a decade, and 2 MHz apart from 2 to 3 GHz), on the extracted core unless `VIEW=schematic` is given, at most three corners at once | build/touchstone/nipdrive_VIEW_CORNER.s2p, written by scikit-rf |
| `make junctions` | runs `make extract`, then compares the drain and source area and perimeter summed over every net of build/extracted/nipdrive_core.spice with the flattened schematic's, failing on a deviation over 10%, a missing net or a missing netlist | printed figures |
| `make rc-idle` | the idle bench at every corner, two at a time, on the core extracted with resistance and capacitance, from a copy of signoff/nipdrive.toml and of the idle deck (stepped at 1 ns) under build/rc-idle | doc/data/rc_idle.csv with the DC figures and the rows missed at each corner |
| `make sa-sb` | the schematic idle bench at tt with the drawn sa, sb and sd on every device group, with none, and with the dummies apart | doc/data/sa_sb.csv |
| `make merge-compare JOBS=3` | carrier, idle and kick at tt and 20 mismatch samples of idle and twotone at tt, on Magic's per-finger core and on the merged one, each in one `signoff sim` | doc/data/merge_compare.csv with CPU, circuit equations, every figure and the sample spreads of both |
| `make cpu-compare JOBS=3` | every bench of the models configuration at each row's corners and samples on both netlists | doc/data/cpu_compare.csv with the runs and CPU of each bench and their total |
| `make compress-compare` | both P1dB searches of the compress bench (secant and stepped) on the extracted core at tt and ss_cold_hv, in one run, two at a time | doc/data/compress_compare.csv with P1dB, the peaks, transients and CPU of each |
| `make loadpull-off JOBS=3` | every load on the 2:1, 3:1 and open circles at the rated input with enable low, at ff_cold, ss_cold and ss_cold_hv on the extracted core | doc/data/loadpull_off.csv |
| `make loadpull JOBS=3` | peak V_DS and V_GD of every device of the amplifier into loads on the 2:1, 3:1 and open circles (sixteen phases each) at ff_cold, ss_cold and ss_cold_hv on the extracted core, at each corner's P1dB drive and at the rated input, then rounds that halve the drive four times at the phase over the limit at the least input and run every other phase at the drive found, until one drive holds at every phase, then 50 ohm at each derated input | doc/data/loadpull.csv, and doc/data/loadpull_rating.csv with the largest input within 1.98 V at every phase for each circle and for any load, the phase that sets it, and the output into 50 ohm there |
| `make power-sweep` | one 2.42 GHz tone at tt on schematic transistors from -30 dBm available in 2 dB steps, 0.5 dB steps from 0.3 to 1.5 dB of compression, up to 3 dB of compression, with P1dB interpolated | doc/data/power_sweep.csv |
| `make datasheet` | runs `make touchstone`, then draws the datasheet's curves from the Touchstone files and the records, and writes the electrical characteristics table of doc/datasheet.md from doc/data/signoff_values.csv and doc/data/schematic_rows.csv. It fails, naming the record, when a record is missing or garbled | doc/datasheet/*.png, doc/datasheet.md |

You run these targets from the project root. They run ngspice outside signoff. They build their header from the kit's `sky130.lib.spice` section for the corner in the same way that signoff does (the include lines written out, the passive corner swapped in, then `.temp` and `.param vdd`), take the corners from the limits file, and concatenate the leaf cells that `signoff/nipdrive.toml` lists. A `.spiceinit` with signoff's settings (`ngbehavior=hsa`, one thread) is written into each run folder. Without `RCG`, `make zenv` uses the product's R_CG. With it, `make zenv` and `make rcg-sweep` use a copy of the netlist in which only the length of R_CG is changed, since res_generic_po is linear in its length. The value printed as `rcg_ohm` is measured in the same run.

`VIEW=extracted` (for `make twotone`, `make zenv` and `make kfactor`) first runs `make extract`, then puts build/extracted/nipdrive_core.spice ahead of the other cells' schematics. ngspice keeps the first definition of a subcircuit, and the package never includes a listed cell's schematic again after the netlist, so the extracted core is the one simulated. A two-tone transient takes 73 to 80 s of CPU on the extracted core against 11 to 14 s on the schematic, because extraction gives one device per finger (206 transistors and 126 wiring capacitors, where the schematic has one device per instance).
