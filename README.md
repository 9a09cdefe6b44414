# nipdrive

nipdrive is a 2.42 GHz differential cascode PA driver IP for SKY130, built from nfet_01v8 devices on a 1.8 V supply for a 2.4 GHz radio SoC in factory and vehicle telematics. Its main figure is IMD3 of -30 dBc or better at -6 dBm output per tone. A lumped balun splits the 50 ohm input into a differential drive for a common-source (CS) pair, common-gate (CG) cascodes stack on it, and a second balun combines the drains into a 50 ohm output.

The IP uses envelope-signal termination. Both CG gates share one node, which is a virtual ground for the carrier but not for the envelope at f2 - f1. The resistor R_CG that feeds this node is 200 ohm instead of the usual 1 to 2 kohm, so the envelope load at the CS drains falls while the carrier load stays put. The CS pair is biased just past the zero of its third-order transconductance, on the side where the cubic term still dominates.

## Block diagram

```
                 vdd (centre tap)                                   vdd (centre tap)
                        |                                                   |
 rf_in --[balun_in 1:n]-+- gate_p/gate_n --[cascode_pair]-- drain_p/drain_n -+-[balun_out n:1]-- rf_out
                        |                       |      |                    |
                  cs_bias (centre tap)          |      +-- cg_gate --[rcg 200R]-- cg_ref --[cg_bias]-- vdd
                        ^                       |              (C_CG)
 iref ------------>[mirror: 1:11 replica, follower]
                                                |
          gate_p/gate_n <--[feedback: R_f + C_f, one per side]-- drain_p/drain_n
```

## Results

The table gives the worst figure of each row over the corners, from the `signoff run signoff/nipdrive.toml` that `.ci/run` made on a clean clone of commit e790391 (2026-12-20). Every figure comes from schematic transistors, because the core is not drawn yet. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 125 C, resistors and capacitors high), ss_cold (1.71 V, -40 C, high) and ff_cold (1.89 V, -40 C, low).

| Row | Limit | Worst | Corner | View |
|---|---|---|---|---|
| Power gain at 2.42 GHz | at least 8 dB | 14.31 dB | ss_hot | schematic (extracted core still to come) |
| S11, 2.4 to 2.484 GHz | at most -7 dB | -10.53 dB | ss_hot | schematic (extracted core still to come) |
| Rollett K, 10 MHz to 10 GHz | above 1 | 1.263 | ff_cold | schematic |
| mu, 10 MHz to 10 GHz | above 1 | 1.074 | ss_hot | schematic |
| Large-signal gain, -14 dBm available, tt | at least 8 dB | 15.14 dB | tt | schematic |
| Large-signal gain, -14 dBm available | at least 8 dB | 14.15 dB | ss_hot | schematic |
| Output P1dB | at least +3 dBm | 7.78 dBm | ss_hot | schematic |
| Peak V_DS of any device at P1dB | at most 1.98 V | 1.86 V | ss_cold | schematic |
| IMD3 at -6 dBm per tone, 20 MHz apart | at most -30 dBc | -46.09 dBc | ss_hot | schematic |
| IMD3 asymmetry, tt with 20 mismatch samples | at most 1.5 dB | 0.19 dB | tt, sample 5 | schematic |
| DC power, tt | at most 25 mW | 20.24 mW | tt | schematic |
| R_CG with 20 mismatch samples | at least 140 ohm | 157.7 ohm | ff_cold, sample 9 | schematic |
| Replica loop overshoot, 10% iref step | at most 10% | 0% | every corner | schematic |
| Ring after power-up, no RF | at most 1 mV | 1.9e-10 mV | ff_cold | schematic |
| PAE at P1dB, tt (stretch) | at least 15% | 28.4% | tt | schematic |
| IMD3 of the model against transistors | at most 2 dB | not built | | model |
| IMD3 at -3 dBm per tone, tt (stretch) | at most -30 dBc | not built | | model |

The project adds rows of its own from the design review, all met on the schematic at every corner.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| iref headroom to vdd | at least 0.3 V | 0.332 V | ss_cold |
| Current of each side over iref | 10.45 to 11.55 | 11.04 | ss_cold |
| Replica CS V_DS less the core's | -20 to +20 mV | -15.0 mV | ff_cold |

A run leaves every figure of every corner in build/signoff/nipdrive/spec/values.csv. signoff/pending lists what is not met or not built yet.

## Blocks

The drawn core, `nipdrive_core`, holds `cascode_pair`, `rcg` and `mirror`. The baluns, `feedback` and `cg_bias` stay schematic.

| Block | File | Contents |
|---|---|---|
| nipdrive | circuit/nipdrive.spice | top level |
| nipdrive_core | circuit/nipdrive_core.spice | cascode_pair, rcg and mirror |
| cascode_pair | circuit/cascode_pair.spice | CS pair as ABBA halves (22 fingers of 7.5 um a side), CG pair (32 fingers a side), dummies |
| rcg | circuit/rcg.spice | R_CG, one res_generic_po 2 um wide |
| mirror | circuit/mirror.spice | 1:11 cascode replica, native follower and its vdd-tracking load, loop compensation |
| cg_bias | circuit/cg_bias.spice | V_CG from vdd through a 10 ohm poly filter, 18 pF decoupling, C_CG of 2 pF |
| feedback | circuit/feedback.spice | R_f of 1.9 kohm in series with C_f of 1 pF, one per side |
| balun_in, balun_out | circuit/balun.spice | coupled windings of Q 12 and k 0.75 with centre taps and MIM tuning |

The kit has centre-tapped inductors but no transformer, so the balun windings are L and K elements with series resistance for their Q and oxide capacitance into a lossy substrate, scaled from the kit's 10 nH inductor model. This is the one place in the IP where ideal L and K elements stand.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 50 ohm single-ended RF input, DC-isolated by balun_in |
| rf_out | output | 50 ohm single-ended RF output, DC-isolated by balun_out |
| iref | input | bias reference, 500 uA sunk into the IP from a source at vdd with 0.3 V of compliance |
| vdd | supply | 1.8 V nominal, 1.71 to 1.89 V |
| vss | ground | substrate and return |

The iref node sits 0.33 to 0.40 V below vdd at every corner, so a pfet mirror on vdd that needs 0.3 V stays saturated. Every testbench feeds iref through such a mirror of kit pfets (`iref_mirror` in benches/fixture.spice), which delivers 481 to 485 uA.

## The envelope termination on this process

The R_CG sweep was made by `make rcg-sweep` at tt on schematic transistors and is kept in doc/data/rcg_sweep.csv. From 200 ohm to 2 kohm, |Z_env| at 20 MHz moves from 15.02 to 15.55 ohm (3.5%) and the worse IMD3 sideband by 0.01 dB, from -50.55 to -50.54 dBc. The published design had a 3.69 pF CG device, while the CG here has about a tenth of that gate capacitance. The envelope current that R_CG can steer scales with that capacitance, so the technique is kept but its effect is small at this device size. Design review finding R6 asks for a 6% change of |Z_env|, which is not reached (see doc/design_review.rst).

## Changes from the published 3.3 V design

nipdrive carries the 3.3 V 180 nm cascode WLAN power amplifier of "Suppression of IMD3 in CMOS Power Amplifier Using Bias Circuit of Common-Gate Transistor with Cascode Structure" (Kim, Lee, Yoo and Park) to SKY130.

| Change | Why |
|---|---|
| 1.8 V supply instead of 3.3 V | nfet_01v8 is the kit's fast thin-oxide device, and its drain-source voltage must stay below 1.98 V at P1dB. V_CG sits at vdd, and the CG peaks at 1.86 V (ss_cold). |
| nfet_01v8 at L 0.15 um | the RF device of this kit. The CS pair is biased near the zero of g_m3, as in "On the Bias Point Selection for Improved Performance in Low Intermodulation Distortion Amplifiers" (Pedro and Perez). |
| no bond-wire second-harmonic termination | the IP is a core inside an SoC with no bond wire of its own. C_CG on the CG gate node holds it low at 2f0 instead. |
| R_CG of 200 ohm from a stiff V_CG | the paper's Section 2 technique. V_CG comes from vdd through 10 ohm with 18 pF of decoupling, below 13 ohm at 20 MHz at every corner, because a resistive divider would swamp R_CG. |
| one stage, differential, with lumped baluns of Q 12 | a driver, not the full two-stage power amplifier. |
| 1:11 cascode replica bias | copies the CS drain-source voltage, so the core current holds at 11 times iref within 0.4% at every corner. |

## Set-up and tests

You need the `signoff` command, ngspice, GNU make, the SKY130 kit under PDK_ROOT and Python 3.11. `signoff` is the project's sign-off: only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything failing is on signoff/pending.

Set up the package and run the main figure (both IMD3 sidebands at tt):

```
python3 -m pip install -r requirements.txt -e . && make twotone CORNER=tt POUT=-6 SPACING=20e6
```

Run the tests (pytest, then `signoff run` on every configuration in signoff/):

```
make test
```

CI runs `.ci/run`, which installs the packages and calls `make test`, then prints signoff/pending.

## Measurement package

The Python package `nipdrive` reads ngspice raw files, measures tones by a coherent DFT, and runs the tone benches and the sweeps. doc/measurement.md describes it in full. It uses these packages from PyPI.

| Package | Used for |
|---|---|
| numpy | arrays and the FFT of each record |
| scipy | cubic-spline resampling of transient records |
| matplotlib | the plots of `make zenv` and `make kfactor` |
| scikit-rf | the two-port of `make kfactor`, its Rollett K and the Touchstone file |
| pytest | the test suite |

The raw-file reader is the package's own, because it must refuse a file that is cut short or garbled and a missing vector, rather than return partial data. The lower IMD3 sideband is the power at 2 f1 - f2 and the upper one the power at 2 f2 - f1, each in dBc against the mean of the two tone powers. The IMD3 figure is the worse of the two, and the asymmetry is |lower - upper|.

| Bench | Kind | Figures |
|---|---|---|
| sparam | deck benches/sparam.sp, `.sp` with 50 ohm ports | gain_db, s11_max_db, k_min, mu_min |
| carrier | deck benches/carrier.sp, post `python3 -m nipdrive.carrier` | gain_db |
| compress | command `python3 -m nipdrive.compress`, 2 dB steps then bisection, about ten transients | op1db_dbm, vds_peak_v (every MOS in the netlist, dummies included), pae_pct |
| twotone | command `python3 -m nipdrive.twotone`, first drive from an AC gain, at most three transients to -6.0 +/- 0.1 dBm per tone | imd3_dbc, asym_db, imd3_lower_dbc, imd3_upper_dbc |
| idle | deck benches/idle.sp, supply ramped over 1 us, no RF | power_mw, ring_mv, ratio_p, ratio_n, vds_error_mv, iref_headroom_v |
| biasstep | deck benches/biasstep.sp, iref stepped by 10% with a 1 ns edge | overshoot_pct |
| rcg | deck benches/rcg.sp, the rcg cell alone | r_ohm |

Each bench prints its CPU time. A two-tone transient takes 11 to 20 s and a compression run about 100 s in all.

| Target | What it does |
|---|---|
| `make twotone CORNER=.. POUT=.. SPACING=20e6` | both IMD3 sidebands at one corner, with the bench's own code |
| `make zenv RCG=..` | impedance at one CS drain from DC to 200 MHz and from 0.5 to 10 GHz, envelope and carrier, as CSV and PNG under build/nipdrive/zenv |
| `make kfactor` | Rollett K and mu from 10 MHz to 10 GHz, with a plot under build/nipdrive/kfactor |
| `make rcg-sweep` | Z_env at 20 MHz and both IMD3 sidebands at tt for R_CG from 140 ohm to 2 kohm, into doc/data/rcg_sweep.csv |

## Documents

| File | Contents |
|---|---|
| doc/design_review.rst | the review findings, each with its fix and the test or run that covers it |
| doc/failures.rst | design failures met, with cause and fix |
| doc/measurement.md | the measurement package, its benches and make targets |
| doc/data/rcg_sweep.csv | the recorded R_CG sweep |
| signoff/pending | what is not met or not built yet |
