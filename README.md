# nipdrive

nipdrive is a 2.42 GHz differential cascode PA driver IP for SKY130, built from nfet_01v8 devices on a 1.8 V supply for a 2.4 GHz radio SoC in factory and vehicle telematics. Its main figure is IMD3 of -30 dBc or better at -6 dBm output per tone. A lumped balun splits the 50 ohm input into a differential drive for a common-source (CS) pair, common-gate (CG) cascodes stack on it, and a second balun combines the drains into a 50 ohm output.

The IP uses envelope-signal termination. Both CG gates share one node, which is a virtual ground for the carrier but not for the envelope at f2 - f1. The resistor R_CG that feeds this node is 200 ohm instead of the usual 1 to 2 kohm, so the envelope load at the CS drains falls while the carrier load stays put. The CS pair is biased past the zero of its third-order transconductance, at 5.3 mA a side against the zero's 2.8 mA, where the cubic term dominates.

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

## Results

The table gives the worst figure of each row over the five corners. The extracted figures come from the `signoff run signoff/nipdrive.toml` that `.ci/run` made on a clean clone of commit 3ef53a7 (2026-12-21), in which the core is the merged netlist extracted from its layout (capacitance only) and the baluns, feedback and cg_bias are schematic. The old figures come from the CI run on 06d9458, before the layout repairs of the straps, strips and taps, the longer iref switch and the merged netlist. The schematic figures come from `make schematic-rows` (doc/data/schematic_rows.csv) on the circuit of bd45054. The specification holds gain and S11 to extracted transistors and P1dB, IMD3, the asymmetry and K to schematic transistors, and signoff judges every row on the extracted core, so both are given where both were run. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 125 C, resistors and capacitors high), ss_cold (1.71 V, -40 C, high), ff_cold (1.89 V, -40 C, low) and ss_cold_hv (ss, 1.89 V, -40 C, low).

| Row | Limit | Extracted core | Margin | Old, extracted | Schematic |
|---|---|---|---|---|---|
| Power gain at 2.42 GHz | at least 8 dB | 14.55 dB, ss_hot | 6.55 dB | 14.53 dB, ss_hot | 14.55 dB, ss_hot |
| S11, 2.4 to 2.484 GHz | at most -7 dB | -12.86 dB, ss_cold_hv | 5.86 dB | -12.85 dB, ss_cold_hv | -11.66 dB, ss_cold_hv |
| Rollett K, 10 MHz to 10 GHz | above 1 | 1.248, ff_cold | 0.248 | 1.250, ff_cold | 1.250, ff_cold |
| mu, 10 MHz to 10 GHz | above 1 | 1.070, ss_hot | 0.070 | 1.071, ss_hot | 1.072, ss_hot |
| Large-signal gain, -14 dBm available, tt | at least 8 dB | 15.03 dB | 7.03 dB | 15.01 dB | not run |
| Large-signal gain, -14 dBm available | at least 8 dB | 14.38 dB, ss_hot | 6.38 dB | 14.35 dB, ss_hot | not run |
| Output P1dB | at least +3 dBm | 7.88 dBm, ss_hot | 4.88 dB | 7.94 dBm, ss_hot | 7.91 dBm, ff_cold |
| Peak V_DS of any device at P1dB | at most 1.98 V | 1.916 V, ss_cold_hv | 64 mV | 1.917 V, ss_cold_hv | 1.907 V, ss_cold_hv |
| IMD3 at -6 dBm per tone, 20 MHz apart | at most -30 dBc | -45.54 dBc, ff_cold | 15.54 dB | -45.46 dBc, ff_cold | -44.94 dBc, ff_cold |
| IMD3 asymmetry, tt with 20 mismatch samples | at most 1.5 dB | 0.070 dB, sample 13 | 1.43 dB | 0.053 dB, sample 19 | 0.007 dB, sample 12 |
| DC power, tt | at most 25 mW | 20.22 mW | 4.78 mW | 20.22 mW | not run |
| R_CG with 20 mismatch samples | at least 140 ohm | 154.9 ohm, ff_cold sample 6 | 14.9 ohm | 153.4 ohm, ff_cold sample 14 | not run |
| Replica loop overshoot, 10% iref step | at most 10% | 0%, every corner | 10% | 0%, every corner | not run |
| Ring after power-up, no RF | at most 1 mV | 2.6e-10 mV, ff_cold | 1 mV | 1.3e-9 mV, ff_cold | not run |
| PAE at P1dB, tt (stretch) | at least 15% | 29.4% | 14.4% | 29.2% | 28.1% |
| IMD3 of the Verilog-A model against the transistors, tt | at most 2 dB | 1.27 dB | 0.73 dB | 1.28 dB | 1.28 dB |
| IMD3 of the model at -3 dBm per tone, tt (stretch) | at most -30 dBc | -44.22 dBc | 14.22 dB | -44.20 dBc | -43.98 dBc |

The peak V_DS at P1dB belongs to the power-down inverter's pfet (xinv_p), whose source sits on cg_ref and whose drain is at vss while the IP is on, so it sees cg_ref with the 2f0 ripple that the output balun's centre tap puts on vdd. The CG itself peaks at about 1.87 V there. The asymmetry's 20 samples are new draws, because the merged netlist draws one mismatch sample a merged device where Magic's drew one a finger (doc/data/merge_compare.csv compares the two). The design review added rows of the project's own, all met on the extracted core at every corner in the same run.

| Row | Limit | Worst | Corner | Old |
|---|---|---|---|---|
| iref headroom to vdd, at the pin | at least 0.3 V | 0.319 V | ss_cold | 0.319 V |
| Current of each side over iref | 10.45 to 11.55 | 11.12 | ff_cold | 11.12 |
| Replica CS V_DS less the core's | -20 to +20 mV | -14.6 mV | ff_cold | -14.6 mV |
| Replica loop phase margin | at least 60 degrees | 83.8 degrees | ss_cold_hv | 83.7 degrees |
| Replica loop unity gain | at most 250 MHz | 83 MHz | ff_cold | 106 MHz |
| Common-mode kick, late ring against early | at most 1% | 0.11% | ss_cold | 0.11% |
| Off current, vdd and iref pins, enable low, at -40 and 125 C | at most 5 uA | 1.49 uA | ff_cold, 125 C | 1.04 uA, ss_hot, 27 to 125 C by corner only |
| Turn-on, enable rising to the output within 0.5 dB | at most 1 us | 99 ns | ss_hot | 99 ns |
| Turn-off, enable falling to the output 30 dB down | at most 1 us | 24.8 ns | ss_hot | 16.5 ns |
| Peak V_DS over power-down and both edges, rated input | at most 1.98 V | 1.936 V | ff_cold | 1.963 V |
| Peak V_GD over the same | at most 1.98 V | 1.929 V | ff_cold | 1.930 V |
| Peak V_GS over the same | at most 1.98 V | 1.929 V | ff_cold | 1.930 V |

Both configurations ended in SIGNOFF PASS in that run. The drawn core's own, `signoff run signoff/nipdrive_core.toml`, holds zero DRC errors in both decks, an LVS match, and gain from 14.55 dB (ss_hot) to 16.64 dB on the extracted core. The four planted faults were caught: the crossed feedback pair fails rollett_k (K -0.89 at ff_cold), a dropped digit in the output balun's n-side coupling fails model_agreement (6.37 dB at tt, the model holding both halves alike), follow_gate joined to the iref pin instead of bias_node fails off_current (504 to 1003 uA at every corner and temperature), and a missing via2 under the CG source islands fails LVS. A run leaves every figure of every corner in build/signoff/NAME/spec/values.csv, whose netlist column reads "schematic" for the models configuration even though its core is extracted. signoff/pending lists what is not met or not built. Unmet are design review finding R6's 6% change of |Z_env|, a row of the project's own, and the powerdown bench's V_DS at the crossing of ss, 1.89 V, -40 C with high passives, which lies outside the five corners. Not built yet are H8's integration datasheet, the gain step, the drawing of feedback and cg_bias, and the second-supply variant nipdrive_hv.

## Layout

![nipdrive_core layout](doc/layout.png)

layout/nipdrive_core.tcl draws the core in Magic from the kit's device generators, and `make layout` writes it to build/layout (no layout file is committed). The cell is 7070 um^2, most of it the compensation MIM.

| Part | Placement |
|---|---|
| CS pair | p1 n1 over n2 p2 in two rows, a common centroid with the replica CS at its centre; each row is one 26-finger diffusion (dummy, 11-finger unit, two dummies, 11-finger unit, dummy) in one guard ring |
| CG pair | one 34-finger diffusion a side above the CS rows (dummy, 32 fingers with the sources outermost, dummy) in one guard ring, with R_CG between the two |
| Replica | the replica CS as 2 fingers between seven dummy fingers a side, and the replica CG as 4 fingers between two dummies, each one diffusion in one ring |
| Mirror | replica CG, native follower (its thick-oxide ring at least 1.7 um from the thin rings), tracking sink and copy below the CS rows |
| Power-down switches | xpd_iref as two halves of 28 fingers of 10 um at L 0.25 um, each in its own n-well, left of the CS rows, with the enable inverter and the bias_node pull-down below it; the cs_bias pull-down above the isolating resistor; the copy load's foot switch above the copy load |
| Compensation MIM | four 20 um units at the bottom, with the 200 um sink as ten 20 um segments beside them |
| Source return | a metal4 bar below the CS rows with a vss port at each end of the cell |
| Substrate ring | around the whole cell, on vss |

The halves are mirror images. A common centroid of ABBA over BAAB would need four equal units a side, which 22 fingers don't divide into, so the array is the 2 by 2 one above. Every port, bias_node and enable included, is labelled on metal in the top cell. signoff/nipdrive_core.toml holds the drawn core to zero DRC errors in KLayout's and Magic's decks, an LVS match with netgen and the gain row on its extracted netlist (capacitance only), and `make layout-plot` draws the picture.

### Strips, bands and taps

Each CS, CG and replica CS row carries six interleaved bands across its fingers, three on the drain net and three on the source net, and every strip drops through via1 into the three bands of its own net. No strip current then runs more than 1.48 um in the strip's 0.23 um of metal1 before it reaches a via, where one band a net left up to 4.25 um. One net of the bands rises to a metal3 plate and the other, through metal3 islands in that plate, to metal4. The replica CG keeps one band a net, because its strips carry only 0.24 mA.

Every guard ring is wired to vss metal at several points: via1 tabs from the CS rings into their vss bands, tabs from the CG rings to the vss bus, metal1 links from the R_CG and replica CS rings to the CS rings, and a metal1 vss line across the mirror that its rings drop onto. The CG copy (xcopy) has no ring of its own and sits 1.2 um from the replica CG's. Every n-diffusion lies within 15 um of a wired tap (rule LU.2).

`make gdscheck`, part of `make test`, reads build/layout/nipdrive_core.gds with KLayout's Python module and checks it against layout/straps.csv, the table below. It fails on a strap narrower or a via count smaller than the table on any listed DC path, on a single cut on such a path, on a path whose current at P1dB exceeds its allowance at 125 C, on a tap with no metal path to a labelled net, on an n-diffusion farther than 15 um from a wired tap, and on a missing GDS or table. `python3 -m nipdrive.gdscheck --markdown` prints the strap table as measured.

### Rows and dummies

The generator draws a multi-finger device as one diffusion with a gate contact on every finger and no gate wiring, so each row is one generated device and the script joins each unit's gate contacts in metal1 and takes the dummies' contacts to the ring rails. Each unit ends in a vss strip at its outer end and a drain strip at its inner end, because 11 fingers are odd. A dummy therefore has its gate and one strip on vss and its other strip on the drain of the unit it guards. A CG dummy has its inner strip on the CG source, never on a drain, which swings to 2.6 V, and its outer strip on vss. Magic gives a device whose source and drain share a net the whole node's diffusion, which is why no dummy has both strips on one net.

`make junctions` (part of `make test`) compares the drain and source area and perimeter of every net of build/extracted/nipdrive_core.spice with the schematic's and fails on a deviation above 10% or a net missing on either side. The schematic's ad, as, pd and ps are those of the drawn devices, and every net agrees within 0.1%.

The kit's model takes sa, sb and sd, the distances from a device's edge gates to its diffusion ends and between its gates, but neither the schematic nor the extracted netlist gives them. `make sa-sb` runs the schematic idle bench at tt with the drawn lengths against none and writes doc/data/sa_sb.csv.

| Case | CS units, sa and sb | Replica CS | Side current | Replica ratio | Replica V_DS error |
|---|---|---|---|---|---|
| none | 0 | 0 | 5.325 mA | 11.006 | -1.0 mV |
| drawn | 0.79 and 7.03 um | 3.67 um | 5.346 mA | 11.033 | -10.4 mV |
| one-finger dummies in rings of their own | 0.31 um | 0.31 um | 6.438 mA | 13.346 | +1.3 mV |

A replica CS with one dummy a side would read about 12.3, because its two fingers sit near the diffusion ends and the units' fingers mostly don't, so the replica CS has seven dummies a side.

### Source return

Each side's vss bus collects one unit of each half (p1 and n2 on the left, n1 and p2 on the right), so both buses carry one side's current. The buses are metal2 and metal3 in parallel, and metal4 below the lower row, and they drop onto the return bar, whose two ends are the vss ports. The replica CS source has a metal2 strap of its own to the middle of the lower row's vss band, where the currents of n2 and p2 part, so no core current flows past it. The iref switch xpd_iref takes its 500 uA from the iref port on 1.55 um of metal3 and hands it to bias_node on 4.4 um of metal2 a half and 1 um of metal3 and metal4. Every DC drop in the mirror has at least 2 by 2 via cuts, and the drops onto bias_node 3 by 2.

### Electromigration

The kit's standard-cell technology LEF (sky130_fd_sc_hd__nom.tlef) gives the DC average current at a junction temperature of 90 C: 2.8 mA/um for met1 and met2, 6.8 mA/um for met3 and met4, 0.29 mA a via1 cut and 0.48 mA a via2 or via3 cut. The straps must hold at 125 C. By Black's law the median time to failure scales as J^-n exp(Ea/kT), so with n = 2 the current density that keeps the 90 C lifetime at 125 C is exp((Ea/2k)(1/398.15 K - 1/363.15 K)) of the 90 C figure: 0.374 for an activation energy of 0.7 eV and 0.282 for 0.9 eV. The straps are sized to 0.282, so they hold for either: 0.79 mA/um for met1 and met2, 1.92 mA/um for met3 and met4, 0.082 mA a via1 cut and 0.136 mA a via2 or via3 cut.

The P1dB currents come from the compress bench on the extracted core at ff, 1.89 V, 125 C (the package's compress.measure on a kit.standalone set-up of that corner with the merged netlist, run once at 76687b7 and not a recorded target, because the case lies outside the five corners), which draws the most current of the 125 C cases run: pdc_mw 31.34, or 16.58 mA into vdd and iref, so each side averages 7.95 mA at P1dB. ss at 1.89 V and 125 C gives 7.88 mA a side and ss_hot 7.36 mA. The cold corners draw more (9.0 mA a side at ss_cold_hv and 8.6 mA at tt in the models configuration's run at 5230c01), but at -40 and 27 C the allowance is tens of times the 125 C one, so the table holds the hot case. Idle currents are those of ff_cold, 5.34 mA a side and 0.20 mA in the mirror, which also bounds each mirror branch. A unit carries half of its side, and a strip the current of its two fingers. The margin is the allowance at 125 C over the P1dB current, less one. The table is printed by `python3 -m nipdrive.gdscheck --markdown` from the built GDS and layout/straps.csv, and the n side's paths are the mirror images of the p side's.

| Path | Metal and width | Via cuts | Idle | P1dB | Allowance at 125 C | Margin |
|---|---|---|---|---|---|---|
| CG drain to the drain port, p side | met3 15.62 um | 3 x 48 via1, 3 x 72 via2 | 5.34 mA | 7.95 mA | 11.8 mA (via1) | +49% |
| CG source to its metal4 plate, p side | met4 8.49 um | 3 x 51 via1, 3 x 24 via2, 3 x 24 via3 | 5.34 mA | 7.95 mA | 9.79 mA (via2) | +23% |
| CG source onto the upper CS unit's drain plate, p side | met4 4.17 um |  | 2.67 mA | 3.98 mA | 8.01 mA (drop) | +101% |
| Upper CS unit drain, p side |  | 3 x 12 via3, 3 x 12 via2, 3 x 21 via1 | 2.67 mA | 3.98 mA | 4.9 mA (via3) | +23% |
| Upper CS unit vss, p side | met3 7.30 um | 3 x 18 via1, 3 x 22 via2 | 2.67 mA | 3.98 mA | 4.43 mA (via1) | +11% |
| CG source to the lower CS unit, p side | 2 x met4 2.60 um, met3 2.60 um, met3 7.30 um | 36 via3 | 2.67 mA | 3.98 mA | 4.9 mA (via3 at the trunk) | +23% |
| Lower CS unit drain, p side |  | 3 x 22 via2, 3 x 21 via1 | 2.67 mA | 3.98 mA | 5.17 mA (via1) | +30% |
| Lower CS unit vss, p side | met4 8.57 um | 3 x 18 via1, 3 x 12 via2, 3 x 12 via3 | 2.67 mA | 3.98 mA | 4.43 mA (via1) | +11% |
| vss bus, p side | met2 2.90 um, met3 3.90 um | 234 via3 | 5.34 mA | 7.95 mA | 9.78 mA (bus) | +23% |
| Return bar to the vss port, p side | met4 4.60 um |  | 5.34 mA | 7.95 mA | 8.83 mA (met4) | +11% |
| CS drain strip, two fingers, p side | met1 0.23 um (1.48 um past via1) |  | 0.485 mA | 0.723 mA | 0.921 mA (strip) | +27% |
| CS vss strip, two fingers, p side | met1 0.23 um (1.48 um past via1) |  | 0.485 mA | 0.723 mA | 0.921 mA (strip) | +27% |
| CG drain strip, two fingers, p side | met1 0.23 um (1.48 um past via1) |  | 0.334 mA | 0.497 mA | 0.921 mA (strip) | +85% |
| CG source strip, two fingers, p side | met1 0.23 um (1.48 um past via1) |  | 0.334 mA | 0.497 mA | 0.921 mA (strip) | +85% |
| CG drain to the drain port, n side | met3 15.62 um | 3 x 48 via1, 3 x 72 via2 | 5.34 mA | 7.95 mA | 11.8 mA (via1) | +49% |
| CG source to its metal4 plate, n side | met4 8.49 um | 3 x 51 via1, 3 x 24 via2, 3 x 24 via3 | 5.34 mA | 7.95 mA | 9.79 mA (via2) | +23% |
| CG source onto the upper CS unit's drain plate, n side | met4 4.17 um |  | 2.67 mA | 3.98 mA | 8.01 mA (drop) | +101% |
| Upper CS unit drain, n side |  | 3 x 12 via3, 3 x 12 via2, 3 x 21 via1 | 2.67 mA | 3.98 mA | 4.9 mA (via3) | +23% |
| Upper CS unit vss, n side | met3 7.30 um | 3 x 18 via1, 3 x 22 via2 | 2.67 mA | 3.98 mA | 4.43 mA (via1) | +11% |
| CG source to the lower CS unit, n side | 2 x met4 2.60 um, met3 2.60 um, met3 7.30 um | 36 via3 | 2.67 mA | 3.98 mA | 4.9 mA (via3 at the trunk) | +23% |
| Lower CS unit drain, n side |  | 3 x 22 via2, 3 x 21 via1 | 2.67 mA | 3.98 mA | 5.17 mA (via1) | +30% |
| Lower CS unit vss, n side | met4 8.57 um | 3 x 18 via1, 3 x 12 via2, 3 x 12 via3 | 2.67 mA | 3.98 mA | 4.43 mA (via1) | +11% |
| vss bus, n side | met2 2.90 um, met3 3.90 um | 234 via3 | 5.34 mA | 7.95 mA | 9.78 mA (bus) | +23% |
| Return bar to the vss port, n side | met4 4.60 um |  | 5.34 mA | 7.95 mA | 8.83 mA (met4) | +11% |
| CS drain strip, two fingers, n side | met1 0.23 um (1.48 um past via1) |  | 0.485 mA | 0.723 mA | 0.921 mA (strip) | +27% |
| CS vss strip, two fingers, n side | met1 0.23 um (1.48 um past via1) |  | 0.485 mA | 0.723 mA | 0.921 mA (strip) | +27% |
| CG drain strip, two fingers, n side | met1 0.23 um (1.48 um past via1) |  | 0.334 mA | 0.497 mA | 0.921 mA (strip) | +85% |
| CG source strip, two fingers, n side | met1 0.23 um (1.48 um past via1) |  | 0.334 mA | 0.497 mA | 0.921 mA (strip) | +85% |
| Replica CS drain strip, two fingers | met1 0.23 um (1.48 um past via1) |  | 0.48 mA | 0.48 mA | 0.921 mA (strip) | +92% |
| Replica CS source strip, one finger | met1 0.23 um (1.48 um past via1) |  | 0.24 mA | 0.24 mA | 0.921 mA (strip) | +284% |
| Replica CG drain strip, two fingers | met1 0.23 um (4.40 um past via1) |  | 0.24 mA | 0.24 mA | 0.31 mA (strip) | +29% |
| Replica CG source strip, two fingers | met1 0.23 um (4.39 um past via1) |  | 0.24 mA | 0.24 mA | 0.31 mA (strip) | +29% |
| Replica CS drain to the rep_source trunk | met3 0.50 um | 9 via1, 3 x 4 via2 | 0.48 mA | 0.48 mA | 0.738 mA (via1) | +54% |
| Replica CS source to the lower row's vss plate | met2 0.75 um, 3 x met2 1.00 um | 3 x 6 via1 | 0.48 mA | 0.48 mA | 0.593 mA (spine) | +23% |
| Replica CG source to the rep_source trunk |  | 27 via1, 10 via2 | 0.48 mA | 0.48 mA | 1.36 mA (via2) | +183% |
| Replica CG drain to bias_node | met2 1.60 um | 18 via1, 6 via2, 6 via3 | 0.48 mA | 0.48 mA | 0.816 mA (via2) | +70% |
| bias_node bus | met4 1.00 um |  | 0.48 mA | 0.48 mA | 1.92 mA (met4) | +300% |
| iref to xpd_iref's sources | met3 1.55 um, 2 x met2 4.40 um | 2 x 27 via2, 2 x 195 via1 | 0.48 mA | 0.48 mA | 2.98 mA (trunk) | +520% |
| xpd_iref's drains to bias_node | 2 x met2 4.40 um, met3 1.00 um | 2 x 182 via1, 2 x 18 via2, 6 via3 | 0.48 mA | 0.48 mA | 0.816 mA (via3) | +70% |
| Mirror vdd bus | met2 2.00 um |  | 0.2 mA | 0.2 mA | 1.58 mA (met2) | +690% |
| Follower drain | met2 2.00 um | 33 via1 | 0.2 mA | 0.2 mA | 1.58 mA (strap) | +690% |
| Follower source to the follow bus | met2 0.60 um | 33 via1, 4 via2, 4 via3 | 0.2 mA | 0.2 mA | 0.474 mA (strap) | +137% |
| follow bus | met4 1.00 um |  | 0.2 mA | 0.2 mA | 1.92 mA (met4) | +860% |
| Sink, follow end | met2 0.60 um | 4 via3, 4 via2 | 0.2 mA | 0.2 mA | 0.474 mA (strap) | +137% |
| Sink, vss end | met3 1.10 um | 4 via2 | 0.2 mA | 0.2 mA | 0.544 mA (via2) | +172% |
| Tracking sink drain |  | 4 via2, 4 via3, 37 via1 | 0.2 mA | 0.2 mA | 0.544 mA (via2) | +172% |
| Tracking sink source to the MIM bottom plate | met2 0.60 um | 37 via1, 6 via2 | 0.2 mA | 0.2 mA | 0.474 mA (strap) | +137% |
| MIM bottom plate to the left vss bus |  | 8 via2 | 0.2 mA | 0.2 mA | 1.09 mA (via2) | +444% |
| CG copy drain |  | 4 via1 | 0.2 mA | 0.2 mA | 0.328 mA (via1) | +64% |
| CG copy source to the track line |  | 5 via1, 4 via2 | 0.2 mA | 0.2 mA | 0.41 mA (via1) | +105% |
| Track line | met3 1.00 um | 2 x 4 via2 | 0.2 mA | 0.2 mA | 0.544 mA (via2 to the tracking gate) | +172% |

## Blocks

The drawn core, `nipdrive_core`, holds `cascode_pair`, `rcg` and `mirror`. The baluns, `feedback` and `cg_bias` stay schematic. Every net that a testbench probes or drives is a port of the core, because the extracted core is one flat cell whose inner nets are renamed.

| Core port | Net |
|---|---|
| gate_p, gate_n | CS gates |
| drain_p, drain_n | CG drains, to balun_out |
| source_p, source_n | CS drains, which are the CG sources |
| cg_ref, cg_gate | the two ends of R_CG; cg_gate is the shared CG gate node |
| cs_bias | replica bias to the balun_in centre tap |
| iref | the pin side of the power-down switch |
| bias_node, follow_gate | the switched side (replica CG drain and compensation plate) and the follower gate, joined in circuit/nipdrive.spice |
| enable | power-down control, high for on |
| rep_source | replica CS drain |
| vdd, vss | supply and substrate |

| Block | File | Contents |
|---|---|---|
| nipdrive | circuit/nipdrive.spice | top level |
| nipdrive_core | circuit/nipdrive_core.spice | cascode_pair, rcg and mirror |
| cascode_pair | circuit/cascode_pair.spice | CS pair as two 11-finger units a side (7.5 um fingers), CG pair (32 fingers a side), dummies |
| rcg | circuit/rcg.spice | R_CG, one res_generic_po 2 um wide |
| mirror | circuit/mirror.spice | 1:11 cascode replica, native follower and its vdd-tracking load, 3.2 pF loop compensation as four MIM units, power-down switches and their inverter |
| cg_bias | circuit/cg_bias.spice | V_CG from vdd through a 10 ohm poly filter, 18 pF decoupling, C_CG of 2 pF as four MIM units |
| feedback | circuit/feedback.spice | R_f of 1.9 kohm in series with C_f of 1 pF, one per side |
| balun_in, balun_out | circuit/balun.spice | coupled windings of Q 12 and k 0.75 with centre taps and MIM tuning |

The kit has centre-tapped inductors but no transformer, so the balun windings are L and K elements with series resistance for their Q and oxide capacitance into a lossy substrate, scaled from the kit's 10 nH inductor model. This is the one place in the IP where ideal L and K elements stand.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 50 ohm single-ended RF input, DC-isolated by balun_in |
| rf_out | output | 50 ohm single-ended RF output, DC-isolated by balun_out |
| iref | input | bias reference, 500 uA sunk into the IP from a current source at vdd (compliance below) |
| enable | input | 1.8 V CMOS, high for on. Low puts the IP in power-down |
| vdd | supply | 1.8 V nominal, 1.71 to 1.89 V |
| vss | ground | substrate and return. Return the source at rf_in and the load at rf_out at this pin. The stability rows hold with both on one node with vss, and an inductance well under a nanohenry between vss and those returns brings K below 1 |

When enabled, the iref pin sits 0.32 to 0.41 V below vdd at the five corners without mismatch (row iref_headroom, measured at the pin, outside the series switch), so there a pfet mirror on vdd that needs 0.3 V stays saturated. With mismatch the pin can come closer than 0.3 V to vdd at ss_cold, so a source with only 0.3 V of compliance leaves saturation there and delivers slightly less current. Every testbench feeds iref through such a mirror of kit pfets (`iref_mirror` in benches/fixture.spice), which delivers 481 to 485 uA.

## Power-down

With enable low, every branch of the IP opens, so an SoC can switch the driver off in receive while vdd and the reference stay on. A local inverter in mirror makes enable_b from enable. In power-down a 560 um pfet at L 0.25 um (xpd_iref) opens the path from the iref pin to bias_node, bias_node and cs_bias are pulled to vss so that the follower and the CS pair turn off, and an nfet at the foot of the tracking copy's load (xpd_copy) opens that load, whose device stays on because its gate is on cg_ref. The CG gates stay at V_CG. The inverter's pfet is 0.5 um wide and sits on cg_ref, the filtered supply, because on vdd it saw the 2f0 ripple of the output balun's centre tap at the rated input, and a stronger pull-up kicked bias_node on the falling edge (doc/failures.rst).

xpd_iref is long because in power-down its gate (enable_b) sits at cg_ref and its source at the iref pin a few millivolts lower, so it is held off only by V_SG of about zero. At L 0.15 um it leaked 28.2 uA at ff, 1.89 V, 125 C on the schematic. At L 0.25 um and twice the width it keeps the iref headroom of the on state and leaks 1.48 uA there.

The offstate bench holds enable low with the reference on and averages the current into the vdd and iref pins over the last 0.5 us of a 3 us run. Row off_current runs it at -40 and 125 C at every corner, so the fast, hot, high-supply case is in every sign-off. The powerdown bench drives enable from a register through 1 kohm with 200 ps edges and holds the edge and peak rows. The figures are those of the extracted core at every corner, from the CI run named under Results.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ss_cold_hv |
|---|---|---|---|---|---|---|
| Off current at -40 C, vdd and iref pins | at most 5 uA | 0.0099 uA | 0.0100 uA | 0.0100 uA | 0.0109 uA | 0.0100 uA |
| Off current at 125 C, vdd and iref pins | at most 5 uA | 0.928 uA | 0.580 uA | 0.580 uA | 1.487 uA | 0.586 uA |
| Turn-on | at most 1 us | 74.4 ns | 99.2 ns | 95.0 ns | 62.0 ns | 57.9 ns |
| Turn-off | at most 1 us | 20.7 ns | 24.8 ns | 24.8 ns | 16.5 ns | 20.7 ns |
| Peak V_DS | at most 1.98 V | 1.842 V | 1.754 V | 1.925 V | 1.936 V | 1.931 V |
| Peak V_GD | at most 1.98 V | 1.874 V | 1.747 V | 1.754 V | 1.929 V | 1.924 V |
| Peak V_GS | at most 1.98 V | 1.836 V | 1.747 V | 1.754 V | 1.929 V | 1.924 V |

The corners hold the supply and the passives of their names, with the temperature of the column, so ss_hot and ss_cold read alike. `make off-current` (doc/data/off_current.csv, schematic transistors) runs the offstate bench at 125 C in the process corners that the five leave out. sf leaks most, through the devices on vdd.

| Process, 125 C | 1.71 V | 1.89 V |
|---|---|---|
| sf | 2.33 uA | 2.36 uA |
| fs | 0.36 uA | 0.36 uA |
| ff | 1.47 uA | 1.48 uA |

In power-down the output lies 34.9 to 37.0 dB below its on level. The planted fault tests/faults/follow_gate_on_pin.patch joins follow_gate to the iref pin instead of bias_node, the slip that design review finding G1 warned of, and the off current rises to 504 to 1003 uA at every corner and temperature (CI run named under Results).

## Verilog-A model

models/nipdrive.va holds the amplifier as the power series of each CS half, i_ds = g_m1 v_gs + g_m2 v_gs^2 + g_m3 v_gs^3 + g_d1 v_ds + g_d2 v_ds^2 + g_md v_gs v_ds, worked into the loads that the CS drains see: the carrier load (differential), the envelope load at f2 - f1 and the 2f0 load (both common mode), and the input network that sets v_gs from the source. Every signal is a deviation from the bias point. `make model` compiles it with OpenVAF into build/model.osdi, and `make coeffs CORNER=.. TEMP=..` writes its model card into build/coeffs. No coefficient file is committed, because the model bench fits its own at every run.

| Port | Meaning |
|---|---|
| src | source EMF behind 50 ohm (read only, draws no current) |
| out | voltage across the 50 ohm load (leave it unloaded) |
| gate_p, gate_n | v_gs of each CS half |
| drain_p, drain_n | v_ds of each CS half |

The coefficients come from one CS half simulated alone at the amplifier's operating point, fitted by least squares over a 25 by 25 grid of (v_gs, v_ds) that reaches 1.3 times the -3 dBm orbit. The loads come from AC runs of the whole amplifier, with the CS pair's own g_m and g_ds taken out of the loop. At tt the fit's condition number is 4.8 and its residual 21 uA rms against 5.33 mA. doc/measurement.md gives the bench in full. To use the model in your own deck, load build/model.osdi (`pre_osdi` as the first line of `.control`, or `osdi` in .spiceinit), include the card, and place `nmodel src out gp gn dp dn nipdrive_tt`.

The model bench compares the model with the whole amplifier at -6 dBm per tone. In CI's run at tt on 68021fa, with the loads and the transistors from the extracted core, the model gives -50.76 dBc against -49.49 dBc, 1.27 dB apart (row model_agreement, at most 2 dB), and -44.22 dBc at -3 dBm per tone (stretch row model_imd3_m3, at most -30 dBc). On schematic transistors (`make schematic-rows`, doc/data/schematic_rows.csv at bd45054) it gives -50.53 against -49.25 dBc, 1.28 dB, and -43.98 dBc. The model holds the CS nonlinearity alone, so it reads 0.5 to 1.9 dB optimistic from -15 to -3 dBm per tone (`make model-sweep`, schematic, e4719b3), and it departs further where the CG's own distortion matters (a CG eight times wider) or at the CS g_m3 zero.

## The envelope termination on this process

The Verilog-A model (models/nipdrive.va) splits the IMD3 into the terms of Eq. (2) of "Suppression of IMD3 in CMOS Power Amplifier Using Bias Circuit of Common-Gate Transistor with Cascode Structure", Section 2: the direct cubic term of g_m3, the envelope term in which g_m2, g_d2 and g_md mix the carrier with the voltage at f2 - f1 that Z_env sets, and the same with the voltage at 2f0. R_CG acts on the envelope term alone. At tt and -6 dBm per tone, with the model fitted and loaded on schematic transistors (the product row of doc/data/cg_width.csv, `make cg-width`), the terms are these. CI's model bench on 68021fa, loaded from the extracted core, gives the same terms within 0.7 dB (-52.50, -68.15 and -80.85 dBc).

| Term of the lower IMD3 product | Model, tt, -6 dBm per tone |
|---|---|
| Direct cubic, g_m3 | -52.30 dBc |
| Envelope, f2 - f1 | -68.01 dBc |
| Second harmonic, 2f0 | -80.20 dBc |
| Phasor sum, third-order Volterra | -50.76 dBc |
| Model transient | -50.53 dBc |
| Whole amplifier, schematic transistors | -49.25 dBc |

The envelope term lies 16 dB below the cubic one, because the CS pair runs past its g_m3 zero, where g_m3 is large, and Z_env is the CG's own 1/g_m of 15 ohm. In amplitude the envelope term is 0.14 of the sum, so a 0.5 dB (6%) change of the sum needs the envelope term, and with it Z_env, to change by more than 40%. It changes |Z_env| by 3.5% (15.02 to 15.55 ohm from 200 ohm to 2 kohm), because it reaches the CS drains only through the CG's gate-source capacitance, 0.19 pF here against the published 3.69 pF device. Design review finding R6 asks for 6%, which four attempts did not reach, so it stays open in signoff/pending (doc/design_review.rst).

`make cg-width` (doc/data/cg_width.csv, tt, schematic transistors, circuit at aa12a3f) widens the CG pair and the replica CG together and runs each width with R_CG of 200 ohm and 2 kohm, with the model fitted and loaded on the same copy beside it. C_gs,CG is the intrinsic plus overlap gate-source capacitance of one CG device at its operating point.

| CG width | C_gs,CG | \|Z_env\| at 20 MHz, 200 ohm to 2 kohm | Gain | IMD3 at 200 ohm | IMD3 change, 2 kohm less 200 ohm, transistors | Same, model |
|---|---|---|---|---|---|---|
| 1x (product) | 0.19 pF | 15.02 to 15.55 ohm | 15.10 dB | -49.25 dBc | 0.00 dB | +0.03 dB |
| 2x | 0.37 pF | 12.08 to 12.99 ohm | 15.07 dB | -49.46 dBc | -0.08 dB | +0.04 dB |
| 4x | 0.69 pF | 10.40 to 12.05 ohm | 14.40 dB | -46.82 dBc | -0.10 dB | +0.08 dB |
| 8x | 1.28 pF | 9.32 to 12.19 ohm | 12.07 dB | -39.73 dBc | -0.01 dB | +0.15 dB |
| 16x | 2.38 pF | 8.57 to 12.82 ohm | 7.76 dB | -31.60 dBc | +0.06 dB | +0.18 dB |
| 32x | 4.39 pF | 8.19 to 13.12 ohm | 2.56 dB | -26.55 dBc | +0.04 dB | not run, orbit outside the fitted grid |

![IMD3 change against C_gs,CG](doc/datasheet/cg_width.png)

No width makes R_CG move IMD3 by 0.5 dB, on the transistors or in the model, up to 4.39 pF, more than the published 3.69 pF. A wider CG moves |Z_env| more (by 60% at 32x), but its capacitance loads the CS drains at the carrier, so the gain falls and the CG's own distortion takes over, which the model does not hold (it keeps the CS nonlinearity alone, and departs by 5 dB at 8x). The product keeps its 32-finger CG.

At the CS g_m3 zero, which `make cg-width` finds from a DC sweep of one CS half at 0.7827 V and 2.81 mA (doc/data/gm3_zero.csv, iset 259.8 uA), the bias-point paper ("On the Bias Point Selection for Improved Performance in Low Intermodulation Distortion Amplifiers", Section III) expects the other terms of the drain current, with their phases, to set what IMD3 is left. The model agrees: its cubic term falls to -56.06 dBc and its envelope term rises to -58.68 dBc, within 3 dB, and the two partly cancel, so its sum of terms (-67.02 dBc) and its transient (-63.48 dBc) lie 13.5 and 10.0 dB below the transistors' -53.49 dBc, the miss that design review finding R5 foresaw at the zero. R_CG from 200 ohm to 2 kohm then moves IMD3 by 0.03 dB on the transistors and 0.23 dB in the model with the product's CG, and by 0.21 and 0.33 dB with the CG four times wider, where it matters most here but still below 0.5 dB.

So the technique pays off only where the envelope term is as large as the cubic one and the CG's gate capacitance makes 2 pi (f2 - f1) C_gs,CG R_CG approach one, which at 20 MHz and 2 kohm is about 4 pF. That is a CS stage at its g_m3 zero with a CG of several picofarads that the carrier can afford, as in the published 3.3 V amplifier at its higher power, not a 5 mA driver on nfet_01v8 at 2.42 GHz. R_CG stays at 200 ohm here, where it costs nothing and meets the CDM floor of 140 ohm.

## Changes from the published 3.3 V design

nipdrive carries the 3.3 V 180 nm cascode WLAN power amplifier of "Suppression of IMD3 in CMOS Power Amplifier Using Bias Circuit of Common-Gate Transistor with Cascode Structure" (Kim, Lee, Yoo and Park) to SKY130.

| Change | Why |
|---|---|
| 1.8 V supply instead of 3.3 V | nfet_01v8 is the kit's fast thin-oxide device, and its drain-source voltage must stay below 1.98 V at P1dB. V_CG sits at vdd, and the output balun's 2.7 nH secondary gives the drains a lighter load, so the CG peaks at about 1.87 V at P1dB (ss_cold_hv, extracted core). |
| nfet_01v8 at L 0.15 um | the RF device of this kit. The CS pair is biased past the zero of g_m3, where the cubic term dominates and a least-squares model holds (see "On the Bias Point Selection for Improved Performance in Low Intermodulation Distortion Amplifiers" (Pedro and Perez), Section II). |
| no bond-wire second-harmonic termination | the IP is a core inside an SoC with no bond wire of its own. C_CG on the CG gate node holds it low at 2f0 instead. |
| R_CG of 200 ohm from a stiff V_CG | the paper's Section 2 technique. V_CG comes from vdd through 10 ohm with 18 pF of decoupling, below 13 ohm at 20 MHz at every corner, because a resistive divider would swamp R_CG. |
| one stage, differential, with lumped baluns of Q 12 | a driver, not the full two-stage power amplifier. |
| 1:11 cascode replica bias | copies the CS drain-source voltage, so the core current holds at 11 times iref within 1.1% at every corner on the extracted core (10.96 to 11.12). |

## Set-up and tests

You need the `signoff` command, ngspice, OpenVAF, Magic, netgen, KLayout, GNU make, the SKY130 kit under PDK_ROOT and Python 3.11. `signoff` is the project's sign-off: only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything failing is on signoff/pending.

Set up the package and run the main figure (both IMD3 sidebands at tt):

```
python3 -m pip install -r requirements.txt -e . && make twotone CORNER=tt POUT=-6 SPACING=20e6
```

It prints the figures and writes only under build/ (the run folder and the run's row in build/nipdrive/twotone.csv), so your clone stays as it was checked out. `make twotone-record` runs the same bench and puts the row into the committed record doc/data/twotone.csv.

Run the tests (pytest, `make layout`, `make gdscheck`, `make model`, `make junctions`, then `signoff run` on signoff/nipdrive.toml and signoff/nipdrive_core.toml):

```
make test
```

CI runs `.ci/run`, which installs the packages, checks for the tools, calls `make test` and prints signoff/pending. On a clean clone of 3ef53a7 with an empty HOME and a copy of shared/ beside it, .ci/run exited 0 with 253 tests passed and both configurations in SIGNOFF PASS (2026-12-21), in 6 minutes 35 seconds of wall time and 2267 s of CPU (user and system, every child process counted) on the machine's 8 cores. On a clean clone of 89d1f79 it exited 0 again with 254 tests passed and both configurations in SIGNOFF PASS, in 7 minutes 18 seconds and 1919 s of CPU, while a load-mismatch record ran on four of the cores.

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
| sparam | deck benches/sparam.sp, `.sp` with 50 ohm ports | gain_db, s11_max_db, k_min, mu_min, and where K and mu are least |
| carrier | deck benches/carrier.sp, post `python3 -m nipdrive.carrier` | gain_db |
| compress | command `python3 -m nipdrive.compress`, a secant on the compression curve, four transients at tt and ss_cold_hv (`--search stepped` for 2 dB steps and bisection) | op1db_dbm, vds_peak_v, vgd_peak_v, vgs_peak_v (every MOS in the netlist, dummies included), pdc_mw from the vdd and iref pins, pae_pct |
| twotone | command `python3 -m nipdrive.twotone`, first drive from an AC gain, at most three transients to -6.0 +/- 0.1 dBm per tone | imd3_dbc, asym_db, imd3_lower_dbc, imd3_upper_dbc |
| idle | deck benches/idle.sp, supply ramped over 1 us, no RF | power_mw, ring_mv, ratio_p, ratio_n, vds_error_mv, iref_headroom_v |
| biasstep | deck benches/biasstep.sp, iref stepped by 10% with a 1 ns edge | overshoot_pct |
| loop | deck benches/loop.sp, double injection between iref and follow_gate | pm_deg, ugf_mhz |
| kick | deck benches/kick.sp, common-mode current pulses at the CS drains and cg_gate | kick_decay_pct |
| rcg | deck benches/rcg.sp, R_CG between the core's cg_ref and cg_gate ports | r_ohm |
| offstate | deck benches/offstate.sp, enable held low with the reference on, run at -40 and 125 C | off_current_ua, off_vdd_ua, off_iref_ua |
| powerdown | deck benches/powerdown.sp, post `python3 -m nipdrive.powerdown`: enable edges through 1 kohm with a tone at -14 dBm and at the rated input | turn_on_ns, turn_off_ns, vds_peak_v, vgd_peak_v, vgs_peak_v (every MOS over power-down, both edges and the on state) |
| model | command `python3 -m nipdrive.model`: network and block runs, the fit, the Verilog-A model at -6 and -3 dBm per tone and the whole amplifier's two-tone at -6 dBm | imd3_error_db, imd3_m3_dbc, the model's and the transistors' IMD3, the Volterra split, the fit's condition number and residual |

Each bench prints its CPU time. Magic's netlist of the core has one device per finger (206 transistors), and each kit MOS adds five inner nodes, so a transient on it took five to seven times as long as on the schematic and CI's models configuration about 10,900 s of CPU on 15fc9d0. signoff now simulates the merged netlist of `make extract`, in which the parallel identical fingers are 25 instances (doc/measurement.md, Merged core netlist), and the carrier deck has 209 circuit equations against 1114. `make cpu-compare` (doc/data/cpu_compare.csv) ran every bench of the models configuration at every corner and sample on both netlists in one run on this machine, the per-finger netlist first, while other record runs shared its 8 cores. The CPU of a deck is ngspice's analysis time summed over its runs, and that of a command bench its own `cpu_s`.

| Bench | Runs | Per-finger netlist | Merged netlist | Share |
|---|---|---|---|---|
| twotone | 25 (20 of them mismatch samples at tt) | 7268 s | 939 s | 0.13 |
| compress | 5 | 3937 s | 485 s | 0.12 |
| idle | 5 | 3805 s | 174 s | 0.05 |
| carrier | 5 | 1802 s | 98 s | 0.05 |
| kick | 5 | 1324 s | 137 s | 0.10 |
| biasstep | 5 | 1314 s | 81 s | 0.06 |
| powerdown | 5 | 748 s | 78 s | 0.10 |
| model | 1 (tt) | 260 s | 30 s | 0.12 |
| offstate | 10 (-40 and 125 C) | 99 s | 9 s | 0.09 |
| sparam, rcg, loop | 5, 100, 5 | 14 s | 1 s | |
| all | 176 | 20571 s | 2031 s | 0.099 |

The merged netlist takes 0.099 of the per-finger CPU in the same run, and 0.19 of the 10,900 s that the per-finger core took in CI on 15fc9d0. The per-finger run here took more than that CI run because the machine was loaded.

| Target | What it does |
|---|---|
| `make layout` | draws nipdrive_core into build/layout |
| `make extract` | extracts it with capacitance only and merges its parallel identical fingers into the netlist that signoff simulates, into build/extracted |
| `make gdscheck` | checks the built GDS for strap widths, via cuts, tap wiring and latch-up distance against layout/straps.csv (part of `make test`) |
| `make junctions` | compares the junction area and perimeter of every net of the extracted core with the schematic's, within 10% (part of `make test`) |
| `make twotone CORNER=.. POUT=.. SPACING=20e6 VIEW=..` | both IMD3 sidebands at one corner, on the schematic or (VIEW=extracted) the extracted core, printed, with the row in build/nipdrive/twotone.csv |
| `make twotone-record CORNER=.. POUT=.. SPACING=20e6 VIEW=..` | the same run, with its row recorded in doc/data/twotone.csv |
| `make zenv RCG=..` | impedance at one CS drain from DC to 200 MHz and from 0.5 to 10 GHz, envelope and carrier, as CSV and PNG under build/nipdrive/zenv |
| `make kfactor` | Rollett K and mu from 10 MHz to 10 GHz, with a plot under build/nipdrive/kfactor |
| `make schematic-rows` | the rows that the specification holds to schematic transistors, into doc/data/schematic_rows.csv |
| `make model` | compiles models/nipdrive.va with OpenVAF into build/model.osdi |
| `make coeffs CORNER=.. TEMP=..` | fits the model's coefficients and loads at one corner and prints them with their standard errors, into build/coeffs |
| `make touchstone` | S-parameters of every corner as Touchstone files under build/touchstone, on the extracted core unless VIEW=schematic |
| `make datasheet` | the datasheet's curves and its characteristics table, from the records and the Touchstone files |
| `make rcg-sweep`, `vcg-sweep`, `overdrive`, `mismatch`, `iref-sweep`, `passives`, `crossings`, `off-current`, `loadpull-off`, `loadpull-crossing`, `cg-width`, `power-sweep`, `model-sweep`, `compress-compare`, `loadpull`, `rc-idle`, `sa-sb`, `merge-compare`, `cpu-compare` | the recorded runs below, each into doc/data |

## Recorded runs

These runs are too long for CI. Each is a make target that runs ngspice through the package, on schematic transistors (and the model, where it says so) unless the table names the extracted core, and writes its CSV with the command and the circuit's commit in its first line, failed cases kept as rows.

| Target | Corners | Result |
|---|---|---|
| `make vcg-sweep` | ff_cold | V_CG at vdd is best for the CG: its peak V_DS at P1dB is 1.463 V there against 2.004 V at 0.75 vdd, for 0.54 dB less P1dB (8.00 against 8.54 dBm); at vdd the largest peak of any device is the enable inverter pfet's 1.931 V on cg_ref |
| `make overdrive` | ff_cold, ss_cold, ss_cold_hv, and ss at 1.89 V, -40 C with high passives | every V_DS stays within 1.98 V up to -4.01 dBm of available input, where that crossing's CG reaches the limit (interpolated), or -3.35 dBm at the five corners (ss_cold), which sets the absolute maximum input of -4.01 dBm; every V_DS reaches 2.54 to 2.82 V at P1dB + 10 dB, and cs_bias and cg_gate move by 2.6 mV at most |
| `make mismatch` | tt, 20 samples | P1dB 9.73 dBm with a sigma of 0.03 dB; each side's current 5.30 mA with a sigma of 2.8%, so 1 sample of 20 falls outside 11 times iref within 5% (ratios 10.50 to 11.59); DC power 19.3 to 21.1 mW |
| `make iref-sweep` | ss_cold, tt, ff_cold | with iref 10% low or high, the current ratio stays within 11.01 to 11.08 and the replica V_DS error within -16.2 to +8.7 mV |
| `make passives` | tt, ss_hot | high passives worsen IMD3 by 0.29 and 0.36 dB on the worse sideband, most of it from R_f and the output balun's tuning MIM |
| `make crossings` | ff at 1.71 and 1.89 V, 125 C; ss at 1.89 V, -40 C, high passives; tt with high and low passives; sf; fs | all 483 figures of the plain benches recorded, the offstate and powerdown benches included, and every one of the 161 that have a row meets it except the powerdown bench's V_DS at ss, 1.89 V, -40 C with high passives (2.013 V on the n-side CG with the bench's -3.43 dBm tone), which set the derated input of -4.01 dBm and is listed in signoff/pending |
| `make off-current` | sf, fs and ff at 125 C, each at 1.71 and 1.89 V | the off current with enable low and the reference on: 2.36 uA at most (sf, 1.89 V), against 5 uA |
| `make rcg-sweep` | tt | see the envelope termination above |
| `make cg-width` | tt | see the envelope termination above; two CG widths (32x) and one case at the g_m3 zero (16x, 2 kohm) have no model figure, because the model's orbit leaves its fitted grid, and the target ends in an error for them |
| `make power-sweep` | tt | output power and gain against input for one tone, P1dB 9.71 dBm, the datasheet's curve |
| `make twotone-record` at -15 to 0 dBm per tone | tt | both IMD3 sidebands against output power, -66.9 to -38.3 dBc, the datasheet's curve |
| `make model-sweep` | tt | the model's IMD3 from -15 to 0 dBm per tone, 0.5 to 1.9 dB below the transistors up to -3 dBm |
| `make compress-compare` | tt, ss_cold_hv, extracted core | the secant search of the compress bench finds P1dB within 0.039 dB and the peak V_DS within 0.2 mV of the stepped search, in 0.37 of its CPU at the longest corner (102 against 277 s, merged netlist) |
| `make loadpull` | ff_cold, ss_cold, ss_cold_hv, extracted core | loads on the 2:1, 3:1 and open circles at sixteen phases: at -4.01 dBm the CG's V_DS reaches 2.27 V at 2:1, 2.43 V at 3:1 and 2.79 V on the open circle, so every device stays within 1.98 V at every phase only up to -7.86 dBm of available input at 2:1, -9.91 dBm at 3:1 (both ss_cold, 45 degrees) and -14.45 dBm for any load (ss_cold, open circle at 22.5 degrees) (doc/measurement.md) |
| `make loadpull-crossing` | ss at 1.89 V, -40 C with high passives, extracted core | the same loads at the rated -4.01 dBm: within 1.98 V at every phase up to -8.08 dBm at 2:1, -10.24 dBm at 3:1 (both 45 degrees) and -14.60 dBm for any load (open circle at 22.5 degrees), so every mismatched rating of the datasheet comes from this crossing |
| `make loadpull-off` | ff_cold, ss_cold, ss_cold_hv, extracted core | 24 loads, eight phases a circle, at -3.43 dBm with enable low: no device rises above 1.890 V, the supply |
| `make rc-idle` | every corner, core extracted with resistance and capacitance | the idle bench's DC figures with the wiring's IR drop (its deck copy steps at 1 ns): each side 10.75 to 10.86 times iref, replica V_DS error -17.5 to +10.0 mV (ff_cold and ss_hot), iref headroom 0.312 V at least (ss_cold), all within their rows (doc/data/rc_idle.csv) |
| `make sa-sb` | tt | the replica ratio with the drawn sa, sb and sd on the edge fingers, 11.033 against 11.006 with none (doc/data/sa_sb.csv, see Layout) |
| `make merge-compare` | tt, 20 samples, extracted core | carrier, idle and kick on Magic's per-finger netlist and the merged one: 1112 to 1116 against 207 to 211 circuit equations, 8 to 12 times less CPU, every figure equal to the printed digit but the idle rings under 1 uV; side-ratio sigma 0.39 and 0.37 against 0.30 and 0.33 over 20 seeds, asymmetry 0.062 against 0.063 dB mean |
| `make cpu-compare` | every corner and sample, extracted core | every bench of the models configuration on both netlists: 2031 s merged against 20571 s per finger (see the CPU table above) |

## Documents

| File | Contents |
|---|---|
| doc/design_review.rst | the review findings, each with its fix and the test or run that covers it |
| doc/failures.rst | design failures met, with cause and fix |
| doc/measurement.md | the measurement package, its benches and make targets |
| doc/data/*.csv | the recorded runs, each with the command that made it |
| doc/datasheet.md | the datasheet: pins, ratings, electrical characteristics, curves and how to use the IP |
| doc/layout.png | the drawn core, from `make layout-plot` |
| signoff/pending | what is not met or not built yet |
