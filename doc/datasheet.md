# nipdrive datasheet

nipdrive is a 2.42 GHz differential cascode PA driver for SKY130, built from nfet_01v8 devices on a 1.8 V supply. A lumped balun splits the 50 ohm single-ended input into a differential drive for a common-source (CS) pair, common-gate (CG) cascodes stack on it, and a second balun combines the drains into a 50 ohm single-ended output. The CG gates share one node that is fed through R_CG of 200 ohm, which terminates the envelope at f2 - f1 without loading the carrier. A 1:11 cascode replica sets the core current from the reference current at iref, and an RC feedback network from each drain to its gate sets the input match and stability. Its main figure is IMD3 of -30 dBc or better at -6 dBm output per tone. A low level on enable powers the IP down while vdd and the reference stay on.

## Block diagram

```
                 vdd (centre tap)                                   vdd (centre tap)
                        |                                                   |
 rf_in --[balun_in 1:n]-+- gate_p/gate_n --[cascode_pair]-- drain_p/drain_n -+-[balun_out n:1]-- rf_out
                        |                       |      |                    |
                  cs_bias (centre tap)          |      +-- cg_gate --[rcg 200R]-- cg_ref --[cg_bias]-- vdd
                        ^                       |              (C_CG)
 iref --[power-down switch]-- bias_node --[mirror: 1:11 replica, follower]
            |                                   |
 enable --[inverter]--> switches on iref, bias_node, cs_bias and the copy load
                                                |
          gate_p/gate_n <--[feedback: R_f + C_f, one per side]-- drain_p/drain_n
```

## Pins

The pins are those of subcircuit `nipdrive` in circuit/nipdrive.spice, in this order.

| Pin | Direction | DC level | What it needs |
|---|---|---|---|
| rf_in | input | 0 V, tied to vss through the balun_in primary (2.1 ohm) | a 50 ohm source with no DC on it, or a blocking capacitor |
| rf_out | output | 0 V, tied to vss through the balun_out secondary (3.4 ohm) | a 50 ohm load with no DC on it, or a blocking capacitor |
| iref | input | when enabled, 0.32 to 0.41 V below vdd at the five corners without mismatch (the iref_headroom row); with mismatch the pin can come closer than 0.3 V to vdd at ss_cold. Pulled to vdd by the source in power-down | 500 uA into the pin from a current source on vdd with at least 0.3 V of compliance at the five corners without mismatch. With mismatch at ss_cold, a source with only 0.3 V of compliance leaves saturation and delivers slightly less current |
| enable | input | 0 V or vdd | a 1.8 V CMOS level, high for on and low for power-down, from a register (the testbenches drive it through 1 kohm) |
| vdd | supply | 1.8 V | 1.71 to 1.89 V, decoupled at the IP, drawing the DC power of the dc_power row |
| vss | ground | 0 V | substrate and the return of both RF ports. Return the source at rf_in and the load at rf_out at this pin. The stability rows hold with both on one node with vss, and an inductance well under a nanohenry between vss and those returns brings K below 1 |

## Absolute maximum ratings

| Parameter | Rating |
|---|---|
| Available input power at rf_in | -4.01 dBm |
| Available input power at rf_in, load within 2:1 VSWR | -8.08 dBm |
| Available input power at rf_in, load within 3:1 VSWR | -10.24 dBm |
| Available input power at rf_in, any load (open and short included) | -14.60 dBm |
| Available input power at rf_in, enable low, any load on the 2:1, 3:1 and open circles | -4.01 dBm (run at -3.43 dBm) |
| Supply vdd | 1.71 to 1.89 V |
| Temperature | -40 to 125 C |

The input rating comes from doc/data/overdrive_limit.csv, made by `make overdrive` on schematic transistors from a clean tree (its first line names the commit). That run drives the amplifier from its P1dB input to 10 dB past it in 2 dB steps at ff_cold, ss_cold, ss_cold_hv and the crossing of ss, 1.89 V, -40 C with high passives, and records the peak V_DS of every device. The first device to reach the 1.98 V of the vds_peak row is the n-side CG at that crossing, at -4.01 dBm by linear interpolation between its P1dB input (-5.34 dBm, 1.908 V) and the next step (-3.34 dBm, 2.017 V). At the five sign-off corners alone the limit lies at -3.35 dBm (ss_cold), and the crossing's P1dB itself keeps every device within 1.98 V. The powerdown bench still drives -3.43 dBm, 0.58 dB above the rating.

The first input rating holds into 50 ohm only. A mismatched load raises the drain swing of the CG pair, so you must derate the available input for the worst load that the PA's input can present. The table gives the largest available input that keeps every device's V_DS and V_GD within 1.98 V at all sixteen phases of each circle at ff_cold, ss_cold, ss_cold_hv and the crossing of ss, 1.89 V, -40 C with high passives, the corner and phase that set it, and the output power that the amplifier delivers into 50 ohm at that input and corner.

| Load at rf_out | Largest available input | Set by | Output into 50 ohm there |
|---|---|---|---|
| 50 ohm | -4.01 dBm | the crossing, by the overdrive sweep | 10.78 dBm |
| Within 2:1 VSWR | -8.08 dBm | the crossing, 45 degrees | 7.37 dBm |
| Within 3:1 VSWR | -10.24 dBm | the crossing, 45 degrees | 5.43 dBm |
| Any load, open and short included | -14.60 dBm | the crossing, open circle at 22.5 degrees | 1.32 dBm |

The phase is that of the load's reflection; 22.5 degrees on the open circle is an open end 15/32 of a wavelength down a 50 ohm line. At the three sign-off corners alone the limits are -7.86, -9.91 and -14.45 dBm, all set by ss_cold (45, 45 and 22.5 degrees), with at least 6.61, 4.74 and 0.43 dBm into 50 ohm there, and -4.01 dBm into 50 ohm puts at most 1.918 V on any device. At the crossing -4.01 dBm into 50 ohm puts 1.929 V on the enable inverter's pfet, the largest peak there.

A PA that is switched off first, or whose supply falls, presents an open load to rf_out. At -4.01 dBm an open load puts up to 2.82 V on the CG (the crossing). Before the PA's input can go reflective, lower the drive at rf_in to the figure for any load, or pull enable low, and restore them only after the PA is on and matched again. With enable low, every load on the 2:1, 3:1 and open circles at -3.43 dBm leaves every device at the supply or below (1.890 V at most, at ff_cold, which is its vdd).

The figures come from `make loadpull` (doc/data/loadpull.csv and doc/data/loadpull_rating.csv, at ff_cold, ss_cold and ss_cold_hv) and `make loadpull-crossing` (doc/data/loadpull_crossing.csv and doc/data/loadpull_crossing_rating.csv, at the crossing), both made at e1eb491 and driven at -4.01 dBm, and from `make loadpull-off` (doc/data/loadpull_off.csv, driven at -3.43 dBm), all on the extracted core from clean trees, with enable driven from the bench source as a register on its own supply would drive it. `make loadpull` and `make loadpull-crossing` place sixteen loads on each of the 2:1, 3:1 and open circles (a lossless 50 ohm line of swept length ahead of 100 ohm, 150 ohm or an open end); `make loadpull-off` placed eight. The first two drive each corner's P1dB input and the rated input at every load, bisects the drive four times at the phase over 1.98 V at the least input, runs every other phase at the largest input found within, and bisects again at any phase still over it, until one input holds at all sixteen phases. It then runs 50 ohm at each derated input for the output column. Each derated figure is the highest drive run at every phase that kept every device within 1.98 V, so it is conservative by at most the last bisection step at its setting phase. Interpolated between that phase's last drives within and beyond the limit, the limits lie at -7.84, -9.85 and -14.55 dBm. Loads between the sixteen phases were not run.

No rating beyond the operating range has been simulated for the supply or the temperature, so both ratings are the operating range.

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference current into iref | | 500 | | uA |
| enable, low level (power-down) | | 0 | | V |
| enable, high level (on) | | vdd | | V |
| Compliance of the iref source below vdd | 0.3 | | | V |
| Source and load impedance | | 50 | | ohm |

The testbenches drive enable to 0 V and to vdd only, so other levels have not been simulated. The reference must come from a source on vdd, such as a pfet mirror, because the iref node sits near vdd. Every testbench feeds it through `iref_mirror` in benches/fixture.spice, a kit pfet pair that delivers 481 to 485 uA. With iref 10% low or high, `make iref-sweep` (doc/data/iref_sweep.csv, ss_cold, tt and ff_cold) shows the core current holding at 11.01 to 11.08 times iref.

## Electrical characteristics

Each row gives the least, typical (tt) and largest figure over the five corners of signoff/nipdrive.limits.toml: tt (1.8 V, 27 C), ss_hot (1.71 V, 125 C, high passives), ss_cold (1.71 V, -40 C, high passives), ff_cold (1.89 V, -40 C, low passives) and ss_cold_hv (ss, 1.89 V, -40 C, low passives). The extracted view is the core extracted from its layout (capacitance only) with the baluns, feedback and cg_bias schematic. A row that the schematic record also holds has a second line for schematic transistors. `make datasheet` writes this table from the records named below it, so edit the records or the generator rather than the table. Note that the netlist column of doc/data/signoff_values.csv reads "schematic" for this models configuration even though the core in that run is extracted, so the generator reads the view from the record's first line instead.

<!-- electrical characteristics: begin, written by make datasheet (python3 -m nipdrive.datasheet) -->
| Row | Parameter | Conditions | Min | Typ | Max | Unit | Limit | View | Run |
|---|---|---|---|---|---|---|---|---|---|
| gain | Power gain (S21) at 2.42 GHz | 5 corners | 14.55 | 15.17 | 16.64 | dB | at least 8 dB | extracted | .ci/run on a clean clone of 3ef53a7 |
| gain | Power gain (S21) at 2.42 GHz | 5 corners | 14.55 | 15.10 | 16.55 | dB | at least 8 dB | schematic | make schematic-rows, circuit at bd45054 |
| s11 | Worst S11 from 2.4 to 2.484 GHz | 5 corners | -16.43 | -15.27 | -12.86 | dB | at most -7 dB | extracted | .ci/run on a clean clone of 3ef53a7 |
| s11 | Worst S11 from 2.4 to 2.484 GHz | 5 corners | -17.64 | -13.80 | -11.66 | dB | at most -7 dB | schematic | make schematic-rows, circuit at bd45054 |
| rollett_k | Least Rollett K from 10 MHz to 10 GHz | 5 corners | 1.248 | 1.335 | 1.416 |  | at least 1 | extracted | .ci/run on a clean clone of 3ef53a7 |
| rollett_k | Least Rollett K from 10 MHz to 10 GHz | 5 corners | 1.250 | 1.340 | 1.427 |  | at least 1 | schematic | make schematic-rows, circuit at bd45054 |
| stability_mu | Least stability factor mu from 10 MHz to 10 GHz | 5 corners | 1.070 | 1.072 | 1.074 |  | at least 1 | extracted | .ci/run on a clean clone of 3ef53a7 |
| stability_mu | Least stability factor mu from 10 MHz to 10 GHz | 5 corners | 1.072 | 1.074 | 1.076 |  | at least 1 | schematic | make schematic-rows, circuit at bd45054 |
| bias_loop | Overshoot of the core current after a 10% step of iref, the replica loop's stability | 5 corners | 0.000 | 0.000 | 0.000 | % | at most 10 % | extracted | .ci/run on a clean clone of 3ef53a7 |
| no_oscillation | Largest peak-to-peak at the output and the drain common mode, no RF input, after power-up | 5 corners | 1.044e-10 | 1.044e-10 | 2.633e-10 | mV | at most 1 mV | extracted | .ci/run on a clean clone of 3ef53a7 |
| function_tt | Large-signal gain of a 2.42 GHz tone at -14 dBm available input, typical corner | tt only |  | 15.03 |  | dB | at least 8 dB | extracted | .ci/run on a clean clone of 3ef53a7 |
| function | Large-signal gain of a 2.42 GHz tone at -14 dBm available input | 5 corners | 14.38 | 15.03 | 16.34 | dB | at least 8 dB | extracted | .ci/run on a clean clone of 3ef53a7 |
| p1db | Output 1 dB compression point at 2.42 GHz | 5 corners | 7.879 | 9.932 | 10.10 | dBm | at least 3 dBm | extracted | .ci/run on a clean clone of 3ef53a7 |
| p1db | Output 1 dB compression point at 2.42 GHz | 5 corners | 7.910 | 9.722 | 9.722 | dBm | at least 3 dBm | schematic | make schematic-rows, circuit at bd45054 |
| vds_peak | Largest drain-source voltage of any device at P1dB | 5 corners | 1.729 | 1.825 | 1.916 | V | at most 1.98 V | extracted | .ci/run on a clean clone of 3ef53a7 |
| vds_peak | Largest drain-source voltage of any device at P1dB | 5 corners | 1.722 | 1.817 | 1.907 | V | at most 1.98 V | schematic | make schematic-rows, circuit at bd45054 |
| imd3 | Worse IMD3 sideband at -6 dBm output per tone, tones 20 MHz apart | 5 corners | -49.49 | -49.49 | -45.54 | dBc | at most -30 dBc | extracted | .ci/run on a clean clone of 3ef53a7 |
| imd3 | Worse IMD3 sideband at -6 dBm output per tone, tones 20 MHz apart | 5 corners | -49.25 | -49.25 | -44.94 | dBc | at most -30 dBc | schematic | make schematic-rows, circuit at bd45054 |
| imd3_asym | Lower/upper IMD3 asymmetry at -6 dBm output per tone, typical with mismatch | statistic over 20 mismatch samples at tt, Typ is their mean at tt | 0.05560 | 0.06303 | 0.07040 | dB | at most 1.5 dB | extracted | .ci/run on a clean clone of 3ef53a7 |
| imd3_asym | Lower/upper IMD3 asymmetry at -6 dBm output per tone, typical with mismatch | statistic over 20 mismatch samples at tt, Typ is their mean at tt | 0.0001000 | 0.002930 | 0.006800 | dB | at most 1.5 dB | schematic | make schematic-rows, circuit at bd45054 |
| pae | Power-added efficiency at P1dB (stretch) | tt only |  | 29.36 |  | % | at least 15 % | extracted | .ci/run on a clean clone of 3ef53a7 |
| pae | Power-added efficiency at P1dB (stretch) | tt only |  | 28.14 |  | % | at least 15 % | schematic | make schematic-rows, circuit at bd45054 |
| dc_power | DC power from vdd, bench reference current included | tt only |  | 20.22 |  | mW | at most 25 mW | extracted | .ci/run on a clean clone of 3ef53a7 |
| rcg_cdm | Resistance of R_CG with its own mismatch, the CDM floor of the common-gate bias | statistic over 20 mismatch samples at each of 5 corners, Typ is their mean at tt | 154.9 | 200.9 | 271.2 | ohm | at least 140 ohm | extracted | .ci/run on a clean clone of 3ef53a7 |
| model_agreement | IMD3 of the Verilog-A model against schematic transistors at -6 dBm per tone | tt only |  | 1.272 |  | dB | at most 2 dB | model, loads and transistors extracted | .ci/run on a clean clone of 3ef53a7 |
| model_agreement | IMD3 of the Verilog-A model against schematic transistors at -6 dBm per tone | tt only |  | 1.282 |  | dB | at most 2 dB | model, loads and transistors schematic | make schematic-rows, circuit at bd45054 |
| model_imd3_m3 | IMD3 of the Verilog-A model at -3 dBm output per tone (stretch) | tt only |  | -44.22 |  | dBc | at most -30 dBc | model, loads and transistors extracted | .ci/run on a clean clone of 3ef53a7 |
| model_imd3_m3 | IMD3 of the Verilog-A model at -3 dBm output per tone (stretch) | tt only |  | -43.98 |  | dBc | at most -30 dBc | model, loads and transistors schematic | make schematic-rows, circuit at bd45054 |
| iref_headroom | Headroom from the iref node to vdd, which a pfet source on vdd needs | 5 corners | 0.3193 | 0.3864 | 0.4101 | V | at least 0.3 V | extracted | .ci/run on a clean clone of 3ef53a7 |
| replica_ratio_p | Current of the p side over iref, 11 within 5% | 5 corners | 10.96 | 11.01 | 11.12 |  | 10.45 to 11.55 | extracted | .ci/run on a clean clone of 3ef53a7 |
| replica_ratio_n | Current of the n side over iref, 11 within 5% | 5 corners | 10.96 | 11.01 | 11.12 |  | 10.45 to 11.55 | extracted | .ci/run on a clean clone of 3ef53a7 |
| replica_vds | Replica CS drain-source voltage less the core's | 5 corners | -14.59 | -1.048 | 10.46 | mV | -20 to 20 mV | extracted | .ci/run on a clean clone of 3ef53a7 |
| loop_phase_margin | Phase margin of the replica bias loop, by double injection between bias_node and follow_gate with the whole amplifier around it | 5 corners | 83.81 | 86.09 | 87.40 | deg | at least 60 deg | extracted | .ci/run on a clean clone of 3ef53a7 |
| cm_kick_decay | Worst peak-to-peak of the drain common mode and cg_gate from 20 to 40 ns after a 1 mA, 1 ns common-mode kick (CS drains, then cg_gate), against that in the first 10 ns | 5 corners | 0.05084 | 0.07144 | 0.1118 | % | at most 1 % | extracted | .ci/run on a clean clone of 3ef53a7 |
| loop_unity_gain | Unity-gain frequency of the replica bias loop, a decade below the carrier | 5 corners | 33.16 | 47.24 | 82.90 | MHz | at most 250 MHz | extracted | .ci/run on a clean clone of 3ef53a7 |
| off_current | Current into the vdd and iref pins together, magnitudes added, with enable low and the bench reference source on through iref_mirror, averaged over the last 0.5 us of a 3 us run after the supply ramp | 5 corners, at -40 C | 0.009893 | 0.009893 | 0.01092 | uA | at most 5 uA | extracted | .ci/run on a clean clone of 3ef53a7 |
| off_current | Current into the vdd and iref pins together, magnitudes added, with enable low and the bench reference source on through iref_mirror, averaged over the last 0.5 us of a 3 us run after the supply ramp | 5 corners, at 125 C | 0.5799 | 0.9280 | 1.487 | uA | at most 5 uA | extracted | .ci/run on a clean clone of 3ef53a7 |
| turn_on | From enable rising through 1 kohm (a 200 ps register edge, timed at vdd/2 on the pin) until the output of a 2.42 GHz tone at -14 dBm available stays within 0.5 dB of its final level, read by 10-cycle coherent windows | 5 corners | 57.85 | 74.38 | 99.17 | ns | at most 1000 ns | extracted | .ci/run on a clean clone of 3ef53a7 |
| turn_off | From enable falling until the output of the same tone stays 30 dB under its on level | 5 corners | 16.53 | 20.66 | 24.79 | ns | at most 1000 ns | extracted | .ci/run on a clean clone of 3ef53a7 |
| powerdown_vds | Largest V_DS of any MOS (core, dummies, power-down switches and the bench mirror) with a tone at -3.43 dBm available, above the rated input: in power-down from its operating point, through the rising edge and the 120 ns after it, and from the on state through the falling edge and 25 ns of power-down | 5 corners | 1.754 | 1.842 | 1.936 | V | at most 1.98 V | extracted | .ci/run on a clean clone of 3ef53a7 |
| powerdown_vgd | Largest V_GD of any MOS over the same phases as powerdown_vds, the drain taken as the higher diffusion of an n-type device | 5 corners | 1.747 | 1.874 | 1.929 | V | at most 1.98 V | extracted | .ci/run on a clean clone of 3ef53a7 |
| powerdown_vgs | Largest V_GS of any MOS over the same phases as powerdown_vds, the source taken as the lower diffusion of an n-type device | 5 corners | 1.747 | 1.836 | 1.929 | V | at most 1.98 V | extracted | .ci/run on a clean clone of 3ef53a7 |

The records and the runs that made them:

- doc/data/signoff_values.csv: .ci/run on a clean clone of 3ef53a7 (signoff run signoff/nipdrive.toml), extracted core (the merged netlist of make extract), copied from build/signoff/nipdrive/spec/values.csv
- doc/data/schematic_rows.csv: make schematic-rows (signoff sim signoff/nipdrive.toml sparam compress twotone model --schematic -j 4), schematic transistors at every corner, imd3_asym over 20 mismatch samples at tt, the model rows against the schematic amplifier at tt, circuit at bd45054
<!-- electrical characteristics: end -->

## Power-down

Hold enable high for normal operation. Pull it low and the IP opens every branch: the iref pin is disconnected from the replica by a series pfet, the follower gate and cs_bias are pulled to vss, and the tracking copy's load is opened. The CG gates stay at V_CG, and the reference source may stay on. Drive enable from a register; the testbenches use a 200 ps edge through 1 kohm.

| Mode | enable | Supply current | Output |
|---|---|---|---|
| On | high | 10.75 mA from vdd and 0.48 mA into iref at tt (idle bench, row dc_power, 20.22 mW) | gain as in the table above |
| Power-down | low | at most 1.49 uA into vdd and iref together (ff_cold's 1.89 V at 125 C), 0.93 uA at tt and 125 C, 0.01 uA at -40 C | 34.9 to 37.0 dB below the on level |

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Off current, vdd and iref pins | enable low, reference source on, 5 corners at -40 C | 0.0099 | 0.0099 | 0.0109 | uA |
| Off current, vdd and iref pins | the same at 125 C | 0.580 | 0.928 | 1.487 | uA |
| Off current, vdd and iref pins | 125 C, sf, fs and ff at 1.71 and 1.89 V, schematic | 0.36 | | 2.36 | uA |
| Turn-on time | enable rising to the output of a -14 dBm available tone within 0.5 dB of its final level | 57.9 | 74.4 | 99.2 | ns |
| Turn-off time | enable falling to the output 30 dB down | 16.5 | 20.7 | 24.8 | ns |
| Largest V_DS of any device | in power-down, on both edges and on, with a tone at -3.43 dBm available | 1.754 | 1.842 | 1.936 | V |
| Largest V_GD of any device | the same | 1.747 | 1.874 | 1.929 | V |

The figures come from the offstate and powerdown benches on the extracted core in the CI run named above (doc/data/signoff_values.csv, rows off_current, turn_on, turn_off, powerdown_vds, powerdown_vgd and powerdown_vgs), except the third off-current row, which comes from `make off-current` (doc/data/off_current.csv) on schematic transistors. Min and Max are over the five corners and Typ is tt. The offstate bench runs every corner at -40 and at 125 C with the corner's supply and passives. The turn-on and turn-off times are upper bounds, read to the end of the first 10-cycle window (4.1 ns) inside the band. The on-state supply current at tt is the idle bench's.

## Curves

`make datasheet` draws these curves into doc/datasheet/. The title of every picture names the run and the view that it comes from.

![S21 and S11](datasheet/sparameters.png)

S21 and S11 from 2 to 3 GHz at the five corners, from the Touchstone files of `make touchstone` on the extracted core. The shaded band is 2.4 to 2.484 GHz.

![K and mu](datasheet/stability.png)

Rollett K and mu from 10 MHz to 10 GHz from the same files. K lies above 100, off the top of the plot, below about 0.6 GHz and above 6 to 9 GHz. mu is least at 10 GHz at every corner, the edge of the sweep, so its true minimum may lie above 10 GHz.

![Output power and gain](datasheet/power_sweep.png)

Output power and gain against available input power for one tone at 2.42 GHz at tt, from `make power-sweep` on schematic transistors (doc/data/power_sweep.csv). The star marks P1dB, interpolated between the two drive levels that bracket 1 dB of compression. The sweep runs on to 4 dB of compression to show its shape, and its last levels lie beyond the absolute maximum input.

![IMD3 against output power](datasheet/imd3.png)

Both IMD3 sidebands against output power per tone at tt, with tones 20 MHz apart, from the `make twotone ... VIEW=schematic` rows of doc/data/twotone.csv on schematic transistors, beside the Verilog-A model's rows of doc/data/model_twotone.csv (`make model-sweep`, the model fitted and loaded on the schematic amplifier). The model lies 0.5 to 1.9 dB below the transistors from -15 to -3 dBm per tone, the gap narrowing as the drive rises. Both records were made at e4719b3. Its point at 0 dBm is outside the grid that its coefficients were fitted on, as the record's inside_grid column says, so read it as an extrapolation.

![R_CG against CG size](datasheet/cg_width.png)

IMD3 with R_CG of 2000 ohm less IMD3 with 200 ohm at -6 dBm per tone, against the CG gate-source capacitance of one side, from `make cg-width` (doc/data/cg_width.csv) on schematic transistors at tt, in which the CG and the replica CG are widened together from 1 to 32 times, and from the Verilog-A model fitted and loaded on the same copies. A positive change means that 200 ohm gives the better IMD3. No width reaches 0.5 dB. At 32 times (4.39 pF) the model's orbit leaves its fitted grid, so it has no point there. The README explains why R_CG does so little on this process.

## Layout

![nipdrive_core layout](layout.png)

The drawn core (`make layout-plot`). The CS pair, the CG pair, R_CG, the replica mirror and the power-down switches are drawn in Magic from the kit's generators, and the baluns, feedback and cg_bias are schematic only.

## How to use

Include the kit's model library section for your corner first, then the cells of circuit/ in this order:

1. `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` (or ss, ff)
2. circuit/balun.spice
3. circuit/feedback.spice
4. circuit/cg_bias.spice
5. circuit/rcg.spice
6. circuit/mirror.spice
7. circuit/cascode_pair.spice
8. circuit/nipdrive_core.spice
9. circuit/nipdrive.spice

ngspice reads every subcircuit before it expands the netlist, so the order of the cells is not critical, but each file must be included once. The project's testbenches put the core and its leaf cells first (nipdrive_core, cascode_pair, rcg, mirror, then cg_bias, feedback and balun) and nipdrive.spice last. To simulate the extracted core, run `make extract` and include build/extracted/nipdrive_core.spice in place of the four core files (rcg, mirror, cascode_pair and nipdrive_core). Write the path of the model library out in full, because ngspice does not expand `$PDK_ROOT` in a netlist. Give ngspice `set ngbehavior=hsa` and `set num_threads=1` in a .spiceinit, as the project's runs do.

This deck runs as it stands from the project root at tt and prints S21 and S11 around 2.42 GHz:

```
* nipdrive between 50 ohm ports
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "circuit/balun.spice"
.include "circuit/feedback.spice"
.include "circuit/cg_bias.spice"
.include "circuit/rcg.spice"
.include "circuit/mirror.spice"
.include "circuit/cascode_pair.spice"
.include "circuit/nipdrive_core.spice"
.include "circuit/nipdrive.spice"
.temp 27

xamp rf_in rf_out iref enable vdd 0 nipdrive
vdd vdd 0 dc 1.8
venable enable 0 dc 1.8
iref vdd iref dc 500u
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 3 2.41e9 2.43e9
print db(S_2_1) db(S_1_1)
.endc
.end
```

The ideal current source `iref` stands in for the reference here. In your chip the reference must be a current source on vdd with the compliance that the iref pin row gives, such as the `iref_mirror` pfet pair of benches/fixture.spice. Its gain differs slightly from that of the testbenches, which feed iref through that mirror and vdd through a bench supply network.

For a system simulation you can use the amplifier's S-parameters instead. `make touchstone` writes build/touchstone/nipdrive_VIEW_CORNER.s2p for each of the five corners, on the extracted core by default or on schematic transistors with `VIEW=schematic`. Port 1 is rf_in and port 2 is rf_out, both 50 ohm. Each file runs from 10 MHz to 10 GHz, with points 10 MHz apart (the sign-off sweep), 50 a decade, and 2 MHz apart from 2 to 3 GHz. Its comment lines name the run, the view, the corner and the circuit's commit. The amplifier is biased through the bench supply and iref mirror of the tone bench, so the files show it as the sign-off benches do.

For fast two-tone work you can use the Verilog-A model instead of the transistors. Run `make model` and `make coeffs CORNER=tt`, then load build/model.osdi (`pre_osdi build/model.osdi` as the first line of `.control`), include build/coeffs/tt.spice and place `nmodel src out gate_p gate_n drain_p drain_n nipdrive_tt`, with the source EMF on src and the voltage across the 50 ohm load read at out. A two-tone transient of the model takes about 1 s of CPU against 11 to 14 s for the schematic and 73 to 84 s for the extracted core. The model holds the CS nonlinearity alone and reads 1.2 to 1.8 dB optimistic on IMD3 up to -3 dBm per tone at tt. Keep it within -3 dBm per tone, the range that its coefficients were fitted over.
