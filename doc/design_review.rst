Design review
=============

Each finding below has its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures come from `signoff sim` of one bench at one corner on the extracted core, from the recorded make targets named in each line (schematic transistors), and from CI's `signoff run` where a line says so, all on 2026-12-20, and for the model on 2026-12-21.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - With V_CG at 0.75 vdd, the drain swing at ff_cold P1dB puts 2.2 to 2.3 V on the CG.
     - serious
     - V_CG is vdd itself, fed through a 10 ohm poly filter (cg_bias), and the drain load is about 190 ohm differential, so compression comes before the swing grows.
     - Row vds_peak at every corner on the extracted core. ``make vcg-sweep`` at ff_cold (doc/data/vcg_sweep.csv, schematic, record on the repaired circuit) gives 2.004 V on the CG at 0.75 vdd, 1.914 V at 0.8 vdd and 1.463 V at vdd, for 8.54 to 8.00 dBm of P1dB. Fixed.
   * - R2
     - A dummy or decoupling MOS on a drain node sees 2.6 V at ff_cold P1dB.
     - serious
     - The CG pair has 32 fingers a side, an even count with the sources outermost. CG dummies tie gate, drain and source to the CG source, CS dummies to vss, and no MOS touches drain_p or drain_n.
     - vds_peak_v scans every MOS of the simulated netlist, dummies, mirror and bench mirror included, on the extracted core. The layout draws the CG dummies on the CG source strap, and LVS of nipdrive_core matches them (signoff/nipdrive_core.toml). Fixed.
   * - R3
     - 10 dB of overdrive past P1dB at ff_cold puts about 2.4 V across the CG, and no row looks past P1dB.
     - serious
     - An absolute maximum input for the datasheet, from a recorded sweep.
     - ``make overdrive`` (doc/data/overdrive.csv, schematic, record on the repaired circuit) at ff_cold, ss_cold, ss_cold_hv and the crossing of ss, 1.89 V, -40 C with high passives: every V_DS stays within 1.98 V up to -4.01 dBm available, set by that crossing's CG (-3.35 dBm at the five corners), and reaches 2.54 to 2.82 V at P1dB + 10 dB. doc/datasheet.md gives -4.01 dBm as the absolute maximum input. ``make loadpull`` and ``make loadpull-crossing`` drive the extracted core at the rated input into 50 ohm. Fixed.
   * - R4
     - A 1:50 diode replica mismatches the core by -15% to +20% across corners.
     - serious
     - A 1:11 cascode replica with the core's finger width, its CG gate on cg_ref, and a native follower from its drain to cs_bias. The replica CG has four fingers against 32 in the core, which offsets the drain-induced barrier lowering of its lower drain voltage.
     - Rows dc_power, bias_loop, replica_ratio_p, replica_ratio_n and replica_vds at every corner on the extracted core (ratio 10.96 to 11.12, V_DS error -14.6 to +10.5 mV in `signoff sim` of idle). ``make mismatch`` (doc/data/mismatch.csv, 20 samples at tt, schematic, record on the repaired circuit): P1dB 9.73 dBm with 0.03 dB sigma, each side 5.30 mA with 2.8% sigma, so the ratio of 1 sample in 20 falls outside 10.45 to 11.55 (10.50 to 11.59). The rows hold the nominal ratio at each corner, and no binding row moves with it. ``make iref-sweep`` at ss_cold, tt and ff_cold: at 450 and 550 uA the ratio stays 11.01 to 11.08 and the V_DS error -16.2 to +8.7 mV.
   * - R5
     - At the g_m3 zero a derivative fit of the cubic term vanishes, and a six-coefficient model misses by 6 to 8 dB.
     - serious
     - Fit by least squares over a 2-D grid, and bias on the side of the zero where the cubic term dominates. The CS pair runs at 32 uA/um, 5.3 mA a side against the zero's 2.8 mA (64 mV of V_GS past it).
     - Row model_agreement at tt: 1.27 dB on the extracted core in CI's run on 68021fa, 1.28 dB on schematic transistors (``make schematic-rows``). ``make cg-width`` (doc/data/gm3_zero.csv, schematic, circuit at aa12a3f) biases the CS at its zero (iset 259.8 uA): there the model misses by 10.0 dB (-63.48 against -53.49 dBc), as foreseen. Fixed for the product's bias.
   * - R6
     - With a 3.4 kohm divider as the V_CG source, R_CG from 2 kohm to 200 ohm moves IMD3 by 0.08 dB.
     - serious
     - V_CG from vdd through 10 ohm with 18 pF of decoupling: 8.1 to 12.4 ohm at 20 MHz over the corners, bench supply included.
     - ``make rcg-sweep`` (doc/data/rcg_sweep.csv, tt, schematic): \|Z_env\| at 20 MHz moves from 15.02 to 15.55 ohm from 200 ohm to 2 kohm, 3.5% against the 6% asked, and IMD3 by 0.002 dB. Four attempts are below. Still open and listed in signoff/pending.
   * - R7
     - Two-tone runs of 60 s, three per search, over every corner and 20 samples, exceed 30 minutes of CI.
     - serious
     - First drive from an AC gain, at most three transients, P1dB by 2 dB steps and bisection in about ten transients.
     - Each bench prints its CPU time. On the extracted core a two-tone transient takes 72 to 84 s and a compression run 500 to 610 s, so the 30 s a transient of the plan no longer holds. CI's run on a clean clone took 15.5 minutes of wall time on 8 cores and 116 minutes of CPU, 45% of it compress and 35% twotone.
   * - R8
     - R_f loads each drain and leaves OP1dB 0.9 dB above its limit.
     - minor
     - 5.3 mA a side from the 484 uA that the bench mirror delivers, R_f of 1.9 kohm.
     - Row p1db at every corner: 7.87 dBm least (ss_hot) on the extracted core in CI's run, 7.92 dBm (ff_cold) on the schematic (doc/data/schematic_rows.csv).
   * - R9
     - R_CG drawn 1 x 4 um falls to 132 ohm at ff_cold with 3 sigma of its own mismatch.
     - minor
     - R_CG is 2 um wide and 8.1 um long, drawn so.
     - Row rcg_cdm, 20 samples at every corner, now measured between the core's cg_ref and cg_gate ports, so the drawn resistor is judged: 154.5 ohm least, at ff_cold (sample 20), in CI's run on the extracted core.
   * - R10
     - R_f and the gain move the input resistance from 170 to 380 ohm across corners, and the S11 margin falls to 1.4 dB.
     - minor
     - The match is centred between ss_hot and ff_cold, and the gate tuning was centred again on the extracted core (doc/failures.rst).
     - Row s11 at every corner: -12.75 dB worst (ss_hot) on the extracted core in CI's run.
   * - C1
     - The iref node sits one CS V_GS plus one follower V_GS above ground, near 1.6 V at ss_cold, so a real pfet source at vdd drops out, while an ideal bench source hides it.
     - serious
     - Every testbench feeds iref through a mirror of kit pfets on vdd that needs 0.3 V. The follower is a native nfet_05v0_nvt, and its load tracks vdd, so the iref node stays 0.33 to 0.40 V below vdd.
     - Row iref_headroom at every corner on the extracted core: 0.331 V least, at ss_cold. Fixed.
   * - C2
     - The drawn core has no configuration that checks its layout, and one sparam deck on the schematic would pass gain and S11 without the layout ever being simulated.
     - serious
     - signoff/nipdrive_core.toml (kind analog) holds DRC, LVS, extraction and the gain row, and signoff/nipdrive.toml lists nipdrive_core with its layout, so every row runs on the extracted core.
     - ``signoff run`` of both configurations. The rows that the specification holds to schematic transistors are recorded by ``make schematic-rows``. Fixed.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - At ss, 1.89 V, -40 C with low passives, the CG peaks at 1.983 V at P1dB (10.0 dBm).
     - serious
     - Corner ss_cold_hv is in the locked limits. The output balun's secondary went from 2.14 to 2.7 nH (about 15% less differential load), with the drain tuning unchanged (doc/failures.rst).
     - Row vds_peak at ss_cold_hv: 1.868 V at 9.99 dBm on the extracted core (`signoff sim ... compress --corner ss_cold_hv`), 1.813 V on the schematic (doc/data/schematic_rows.csv). Fixed.
   * - D2
     - The 3.2 pF compensation MIM and C_CG are over 30 um a side, which the kit's generator can't draw.
     - serious
     - The compensation capacitor is four 20 um units and C_CG four 15.8 um units (m=4).
     - DRC (KLayout and Magic) and LVS of nipdrive_core in ``signoff run signoff/nipdrive_core.toml``: zero errors and a match. C_CG stays in cg_bias, which is not drawn. Fixed.
   * - D3
     - bias_loop reads the core current behind the slower cs_bias filter and can't see the replica loop.
     - serious
     - Bench loop: double injection between iref and follow_gate, with the whole amplifier around it. bias_loop stays as it is.
     - Rows loop_phase_margin (at least 60 degrees) and loop_unity_gain (at most 250 MHz) at every corner: 84.5 to 87.1 degrees at 47 to 126 MHz on the extracted core. The second row is there because the phase margin stays near 85 degrees even with the compensation cut a hundredfold. Fixed.
   * - D4
     - mu's minimum is the output balun's loss at 10 GHz, and the two-port can't see the core's common mode or cg_gate.
     - serious
     - Bench kick: 1 mA, 1 ns common-mode pulses into both CS drains and into cg_gate after power-up. sparam prints k_min_ghz and mu_min_ghz.
     - Row cm_kick_decay (at most 1%) at every corner: 0.085% worst, at ss_cold, on the extracted core. K is least at 2.11 to 2.43 GHz, and mu at 10 GHz, the sweep's edge, at every corner. Fixed.
   * - D5
     - compress counts the bench diode's 0.5 mA as DC power, and V_GD and V_GS are bounded nowhere.
     - minor
     - P_dc from zero-volt sources in the vdd and iref pins, as in idle. V_GD and V_GS peaks over the whole final run beside V_DS.
     - compress prints pdc_mw, vgd_peak_v and vgs_peak_v at every corner. ``make overdrive`` and ``make vcg-sweep`` record all three for every device. Fixed.
   * - D6
     - From 140 ohm to 20 kohm, R_CG moves IMD3 by 0.02 dB, because Z_env at 20 MHz is the CG's own 1/g_m.
     - serious for the design's claim, no row
     - R_CG stays at the CDM floor, and the README states the measured effect and its cause.
     - ``make rcg-sweep`` (doc/data/rcg_sweep.csv). The model on schematic transistors at tt (the product row of doc/data/cg_width.csv) splits IMD3 at -6 dBm per tone into a direct cubic term of -52.30 dBc, an envelope term of -68.01 dBc and a 2f0 term of -80.20 dBc, so R_CG acts on a term 16 dB below the one that sets IMD3. ``make cg-width`` (doc/data/cg_width.csv, schematic, circuit at aa12a3f): with the CG 1 to 32 times wider (C_gs,CG 0.19 to 4.39 pF) R_CG moves IMD3 by 0.10 dB at most on the transistors and 0.18 dB in the model, so no width reaches 0.5 dB. At the CS g_m3 zero (doc/data/gm3_zero.csv) the envelope term comes within 3 dB of the cubic one, and R_CG moves IMD3 by 0.03 to 0.21 dB on the transistors. README explains why and where the technique pays off. Recorded.
   * - D7
     - At ss_cold the follower carries 9.5 uA, so cs_bias may slew under RF rectification near P1dB.
     - minor
     - None needed: the recorded shift is a few millivolts.
     - ``make overdrive``: cs_bias shifts by at most -3.1 mV and cg_gate by -2.5 mV up to P1dB + 10 dB (ss_cold). Fixed.
   * - D8
     - The passive variant alone moved IMD3 by 1.6 dB at tt and 2.2 dB at ss, 125 C.
     - minor
     - None needed on the present circuit, whose lighter output load and re-centred input tuning took most of the effect away.
     - ``make passives`` (doc/data/passives.csv, schematic): high passives move the worse sideband by 0.29 dB at tt and 0.36 dB at ss_hot (record from a clean tree on the repaired circuit). No single element is behind it: R_f gives 0.12 dB and the output balun's tuning MIM 0.13 dB at tt, every other group 0.03 dB or less. Recorded.

Review of the plan for the drawn core and the model
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - E1
     - Once extracted, the core is flat, so probes below it and the package's re-included schematics are void.
     - serious
     - Every net a bench probes or drives is a port of nipdrive_core (source_p, source_n, rep_source, follow_gate), read as xdut.NET. The package takes the first definition of a subcircuit, never includes a listed cell again after the netlist, and its make targets take VIEW. The rcg bench measures R_CG between the core's ports.
     - Every bench ran on the extracted core at every corner in `signoff sim` before CI. tests/test_views.py reads a flat, extracted-style core. Fixed.
   * - E2
     - A flat core has no place for the loop bench's break.
     - serious
     - follow_gate is its own port, joined to iref in circuit/nipdrive.spice, and the loop bench wires the blocks itself with its probe between the two.
     - Row loop_phase_margin at every corner on the extracted core. Fixed.
   * - E3
     - The specification holds some rows to schematic transistors while signoff judges the extracted core, and extraction may slow a transient several times.
     - serious
     - Every row is judged on the extracted core, and ``make schematic-rows`` records sparam, compress and twotone on the schematic.
     - One extracted two-tone transient took 73 s of CPU against 11 s on the schematic, as soon as the core extracted. README gives both views and CI's CPU per bench. Fixed.
   * - E4
     - A model bench that fits its coefficients on the run's own orbit and compares at the same point measures only its fit residual, so no slip in the circuit can move it.
     - serious
     - The coefficients come from one CS half simulated alone at the amplifier's bias (the block run), the loads from the network run, and the model bench compares the model's two-tone with the whole amplifier's own two-tone at -6 dBm per tone. The planted fault sits outside the CS block.
     - Row model_agreement at tt (see R5). The fault tests/faults/balun_out_coupling.patch, a dropped digit in the output balun's n-side coupling, moves it to 6.37 dB at tt, and signoff's faults check in CI's run on 68021fa reports it caught by spec:model_agreement. Fixed.
   * - E5
     - The -6 dBm orbit at the CS is a thin ellipse, whose six regressors have a condition number of about 730, so the envelope split is noise, and the -3 dBm figure lies beyond the fitted range.
     - serious for the model's purpose
     - Least squares over a 25 by 25 grid of (v_gs, v_ds) around the bias that reaches 1.3 times the linear -3 dBm orbit on each axis. The fit prints its condition number, its residual and each coefficient's standard error, and refuses a condition number above 100. The bench stops if the model's orbit at -6 or -3 dBm leaves the grid.
     - ``make coeffs`` at tt: condition number 4.82, residual 21.2 uA rms against 5.33 mA, g_m3 within 1.3% and g_d2 within 13% (one sigma). The model's -3 dBm orbit (132 and 142 mV) stays inside the grid (162 and 153 mV). tests/test_coeffs.py: a 2-D grid with known coefficients is recovered within 1%, an orbit like the amplifier's own (condition number about 300) is refused, and short, unequal or garbled input fails. Fixed.
   * - m1
     - The drawn core's configuration fails if it lists the undrawn blocks.
     - minor
     - signoff/nipdrive_core.toml lists nipdrive_core alone, its schematic names the children's files, and the sparam deck includes the undrawn blocks through benches/amplifier.spice.
     - ``signoff run signoff/nipdrive_core.toml``: DRC, LVS, extraction and the gain row pass. Fixed.
   * - m2
     - Widening the core CG alone moves the replica's V_DS by 15 to 75 mV.
     - minor
     - The CG keeps its 32 fingers, so the replica CG keeps its four.
     - Row replica_vds at every corner on the extracted core: -14.6 to +10.5 mV. Fixed, with nothing changed.
   * - m3
     - Committed coefficient files go stale after a design change.
     - minor
     - None is committed. ``make coeffs`` writes them under build/coeffs, and the model bench fits its own at every run from the netlist that signoff gives it, so signoff's rebuilt check has nothing to compare.
     - The model bench in CI, at tt where its rows are. Fixed.

Review of the drawn core, the model and the datasheet
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - The vss return was one-sided and the replica source sat on the strap of the right-hand CS units. On a resistance-and-capacitance extraction the loop set ratios of about 11.9 and 12.3.
     - serious
     - Each side's CS units return on a vss bus of their own to a metal4 bar with a vss port at each end of the cell. The replica CS source has its own metal2 strap to the middle of the lower row's vss band, where the currents of n2 and p2 part.
     - ``make rc-idle`` (doc/data/rc_idle.csv): the idle bench on the core extracted with resistance and capacitance at every corner gives ratios of 10.75 to 10.86, a replica V_DS error of -17.5 to +10.0 mV and at least 0.312 V of iref headroom, all within their rows (record on the repaired core). Fixed.
   * - F2
     - The left vss bus was 2 um of metal2 and carried both sides, about 19 mA at P1dB.
     - serious
     - Every DC strap is sized for the P1dB average current at ff_cold at 125 C (G4).
     - The strap table in the README's Layout section: every strap holds with a margin of 12% or more. Fixed.
   * - F3
     - The CG dummies had every terminal on one net, so Magic gave one of them the whole node's diffusion, 94 fF too much on each CG source.
     - serious for the figures
     - Every dummy has its gate and one strip on vss and its other strip on the node it guards (a CS drain, a CG source or rep_source), so no dummy has both strips on one net. The schematic's ad, as, pd and ps are those of the drawn devices.
     - ``make junctions`` in ``make test`` compares the junction area and perimeter of each net of the extracted core with the schematic's within 10% and fails on a missing netlist or net. Every net agrees within 0.1%. Before the fix source_p was 116% over and vss 106%. Fixed.
   * - F4
     - Every unit and dummy had its own guard ring, the inner end of every CS unit had no dummy, the replica CS had two edge fingers and the replica CG no dummy, and no view gave sa and sb.
     - serious for matching
     - Each CS row is one 26-finger diffusion (dummy, unit, two dummies, unit, dummy) and each CG row one 34-finger diffusion, each in one guard ring. The replica CS sits between seven dummy fingers a side and the replica CG between two dummies.
     - LVS of nipdrive_core and the replica rows at every corner. ``make sa-sb`` (doc/data/sa_sb.csv, schematic idle bench at tt): ratio 11.033 with the drawn sa, sb and sd against 11.006 with none, and 13.346 for one-finger dummies in rings of their own, the arrangement before the fix. Fixed.
   * - F5
     - Into 100 ohm at ss_cold_hv the P1dB drive put 2.197 V on the CG, and the rated input held into 50 ohm only.
     - serious
     - The datasheet rates the IP against load mismatch: the input is derated for 2:1 and 3:1 VSWR. No design change was found that gains headroom without easing a row.
     - ``make loadpull`` (doc/data/loadpull.csv, doc/data/loadpull_rating.csv, extracted core) at ff_cold, ss_cold and ss_cold_hv, sixteen phases on the 2:1, 3:1 and open circles, at each corner's P1dB drive and at the rated input. Fixed by the rating.
   * - F6
     - The IP had no power-down.
     - serious
     - An enable pin on nipdrive and the core, with its switches and inverter drawn in mirror (G1, G2).
     - Bench powerdown at every corner with rows off_current, turn_on, turn_off, powerdown_vds, powerdown_vgd and powerdown_vgs. CI on 06d9458, extracted core: at most 1.04 uA off, 99 ns to turn on, 16.5 ns to turn off, 1.963 V of V_DS and 1.930 V of V_GD. The planted fault tests/faults/follow_gate_on_pin.patch is caught by off_current (539 to 1118 uA). Fixed.
   * - F7
     - The datasheet had no S22, S12, noise figure, AM-PM, output harmonics or supply current over corners, and quoted the model at tt only.
     - minor
     - Comes with the gain step, whose two states the same rows must cover.
     - Open, listed in signoff/pending.
   * - F8
     - The README's first command rewrote doc/data/twotone.csv.
     - minor
     - ``make twotone`` prints its figures and writes its row under build/. ``make twotone-record`` writes the committed record.
     - The first command on a clean clone leaves ``git status`` clean (run on clones of fe8680a and 6db6ca3). tests/test_records.py checks that the target's row goes under build/. Fixed.
   * - F9
     - compress took 45% of CI's CPU, 627 s at its longest corner.
     - minor
     - A secant search on the compression curve, which lands within 0.01 dB of 1 dB of compression in four transients. The stepped search stays behind ``--search stepped``.
     - ``make compress-compare`` (doc/data/compress_compare.csv, extracted core, both searches in one run, record on the repaired core): P1dB within 0.039 dB and vds_peak within 0.2 mV of the stepped search at tt and ss_cold_hv, in 0.37 of its CPU at the longest corner (102 against 277 s on the merged netlist). Fixed.

Review of the plan for the modes
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - G1
     - A switch inside mirror behind the iref pin left the follower gate on the pin, which the reference source lifts to vdd in power-down.
     - serious
     - mirror has a pin side (iref) and a switched side (bias_node). A pfet joins them (280 um at first, now 560 um at L 0.25 um, H2), bias_node is pulled to vss in power-down, and follow_gate joins bias_node in nipdrive.spice. iref_headroom is measured at the pin.
     - Rows off_current and iref_headroom at every corner on the extracted core (0.319 V of headroom at the pin at ss_cold in CI on 06d9458). The loop bench breaks the loop between bias_node and follow_gate (83.7 degrees of phase margin at least). Fixed.
   * - G2
     - With iref open and cs_bias grounded, xcopy stays on through its 37 to 39 kohm load.
     - serious
     - An nfet (xpd_copy, about 150 ohm) at the foot of the copy load, opened in power-down.
     - Row off_current at every corner, now at -40 and 125 C (1.49 uA at most in CI on 3ef53a7), and the replica rows with the switch in (ratios 10.96 to 11.12). Fixed.
   * - G3
     - The dc_power row names no mode, and a 3.3 V output stage at 5.3 mA a side takes 35 mW.
     - serious for the second supply
     - The 3.3 V mode is held to 25 mW at tt, about 3.6 mA a side.
     - Open until the second supply is built, listed in signoff/pending.
   * - G4
     - The plan checked straps at 125 C against the LEF's 90 C figure, and 2 um straps carried 4.2 mA/um at P1dB.
     - serious
     - The 125 C allowance is 0.282 of the 90 C figure by Black's law with n = 2 and 0.9 eV, and the straps are sized to it. The rows are judged again on the new extraction.
     - The strap table, and every row on the new extraction in CI. Fixed.
   * - G5
     - A through-state switch of about 4 ohm at rf_in moves S11 at the R10 corner by up to 8 dB.
     - moderate
     - Comes with the gain step: balun_in is retuned with the extracted pad in place.
     - Open until the gain step is built, listed in signoff/pending.

Review of the repairs, the power-down and the load-mismatch rating
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - H1
     - Magic's netlist has one transistor a finger and each kit MOS five inner nodes, so the extracted benches took 1.6 to 2.9 times their former CPU and the models configuration about 3 hours.
     - serious for every later mode
     - ``make extract`` merges the exactly parallel, identical fingers of Magic's netlist into one instance with m = mult = N (nipdrive/merge.py), and both configurations sign off on that netlist through the core's ``extracted`` key, which signoff accepted (match and capacitance checked). The switches keep their fingers, because the merged netlist makes their count free.
     - ``make merge-compare`` (doc/data/merge_compare.csv, one run at tt on both netlists, clean tree): carrier 1114 against 209 circuit equations and 246.8 against 21.2 s of CPU, idle 1116 against 211 and 426.6 against 36.1 s, kick 1112 against 207 and 365.6 against 29.3 s, and every figure of the three benches equal to the printed digit except the idle rings, which lie under ngspice's 1 uV vntol on both (1e-13 V). Over 20 mismatch seeds at tt the side ratio has a sigma of 0.39 and 0.37 per finger against 0.30 and 0.33 merged, and the asymmetry 0.062 dB mean with 0.0056 dB sigma against 0.063 and 0.0044 dB. The draws differ, because the merged netlist draws once a merged device, and at 20 samples the sigmas agree within their spread (a trial of 20 seeds on the earlier layout gave the opposite order, 0.21 to 0.23 per finger against 0.31 to 0.33 merged). ``make cpu-compare`` (doc/data/cpu_compare.csv, every bench, corner and sample of the models configuration on both netlists in one run): 2031 s merged against 20571 s per finger, 0.099 of it, and 0.19 of the 10,900 s of the per-finger core in CI on 15fc9d0. Fixed.
   * - H2
     - With enable low and the reference on, xpd_iref (L 0.15 um) leaked 28.2 uA at ff, 1.89 V, 125 C, and no sign-off corner is fast and hot.
     - serious
     - xpd_iref is 560 um at L 0.25 um, drawn as two 28-finger halves of 10 um.
     - Bench offstate with row off_current at -40 and 125 C at every corner (its ``at``): 1.49 uA at most, at ff_cold's 1.89 V and 125 C, extracted. ``make off-current`` (doc/data/off_current.csv, schematic, 125 C): sf 2.33 and 2.36 uA at 1.71 and 1.89 V, fs 0.36 uA, ff 1.47 and 1.48 uA. iref_headroom 0.319 V at ss_cold, turn-on 99.2 ns and turn-off 24.8 ns at most. The planted fault follow_gate_on_pin is aimed at this row. Fixed.
   * - H3
     - The mirror's DC drops used single via2 and via3 cuts (all of iref through one of each), and the replica CG drain, replica source and follower drain straps were narrower than the table.
     - serious
     - At least 2 by 2 cuts at every drop and 3 by 2 onto bias_node. The replica CG drain strap is 1.6 um, the replica source strap 1.0 um throughout and the follower drain strap 2.0 um.
     - ``make gdscheck`` in ``make test`` checks every listed DC path of layout/straps.csv in the built GDS and fails on a single cut, a narrow strap or a path over its 125 C allowance. Every path of the mirror holds by 23% or more (README strap table). Fixed.
   * - H4
     - Via1 covered only part of each 7.5 um strip, so up to 0.394 mA ran in 0.23 um of metal1 at P1dB, ff_cold (allowance 0.182 mA).
     - serious
     - Six interleaved drain and vss bands a row, three a net, so every strip has via1 in three places and no current runs more than 1.48 um in strip metal1.
     - The strip rows of the GDS check and the strap table: CS strips +27%, CG strips +85%, replica strips +29% or more at the P1dB current of ff, 1.89 V, 125 C. Fixed.
   * - H5
     - 13 of 21 tap rings had no metal path to vss, and n-diffusion lay up to 23.3 um from a wired tap.
     - serious
     - Every ring is tied to vss metal at several points, and every n-diffusion lies within 15 um of a wired tap.
     - The GDS check fails on a tap with no metal path to a labelled net and on n-diffusion farther than 15 um from a wired tap (20 of 20 taps wired). On the layout before the fix it finds the 13 floating rings and 23.3 um. Fixed.
   * - H6
     - At the rated input the CG reached 2.35 V into 2:1, 2.52 V into 3:1 and 2.91 V into an open load, and the record ran with enable on the rippling vdd.
     - serious
     - The datasheet rates the input for 2:1, 3:1 and any load, gives the output at each derated input, and tells you to lower the drive, or the enable, before the PA's input goes reflective. The per-side split of the CG gates is not adopted, because it ends the shared CG gate node of the envelope termination.
     - ``make loadpull`` (doc/data/loadpull.csv, doc/data/loadpull_rating.csv, extracted core, clean tree) at ff_cold, ss_cold and ss_cold_hv, and ``make loadpull-crossing`` at ss, 1.89 V, -40 C with high passives, sixteen phases on the 2:1, 3:1 and open circles, enable from the bench source, every derated input run at every phase: at -4.01 dBm the CG reaches 2.27 V into 2:1, 2.43 V into 3:1 and 2.82 V on the open circle. The datasheet rates the input -4.01 dBm into 50 ohm, -8.08 dBm for 2:1, -10.24 dBm for 3:1 and -14.60 dBm for any load (10.78, 7.37, 5.43 and 1.32 dBm into 50 ohm there), each set by the crossing. ``make loadpull-off`` (doc/data/loadpull_off.csv, eight phases): with enable low every load at -3.43 dBm leaves every device at 1.890 V or below, the supply itself. Fixed by the rating.
   * - H7
     - The input rating said that the circuit had not changed since the overdrive run, and several records predated the circuit or were made with local changes.
     - serious for the ratings
     - Every record that a rating or a datasheet figure rests on was run again from a clean tree on the final circuit, and a record now names local changes in any folder that can move a figure.
     - Run again from clean trees after the last change to the drawing or the circuit, each first line naming its commit: crossings with the offstate and powerdown benches (bc34f6c), overdrive with the crossing of ss, 1.89 V, -40 C and high passives (201c5dd), iref-sweep at ss_cold, tt and ff_cold (5230c01), loadpull and loadpull-crossing (e1eb491), loadpull-off, rc-idle and compress-compare (b730033), off-current and sa-sb (dadf381), passives (5230c01), rcg-sweep, which now names its commit, and schematic-rows (bd45054), merge-compare (34f8255), cpu-compare (5230c01), vcg-sweep, power-sweep and mismatch (78e1731), cg-width (aa12a3f), and the twotone record and model-sweep (e4719b3). The only change under layout/ after 5230c01 is the current column of layout/straps.csv, which no simulation reads. The datasheet no longer says that nothing changed since the overdrive run. Fixed.
   * - H8
     - The datasheet lacks absolute maximum ratings beyond the operating range, the supply network, iref tolerance, enable thresholds, sequencing, mismatch spreads and the footprint, and the README has grown into a history.
     - moderate
     - Comes with the documents of the next work.
     - Open, listed in signoff/pending.
   * - H9
     - At -13.45 dBm, near the any-load rating, an open circle load put 2.062 V on the CG (ss_cold).
     - serious
     - Each derated input runs at sixteen phases, bisected again where needed.
     - ``make loadpull`` and ``make loadpull-crossing``: -14.60 dBm. Fixed.

Review of the plan for the second supply
----------------------------------------

These findings belong to the variant nipdrive_hv, which is not built yet. Each stays open, and nipdrive_hv is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - J1
     - At ss, -40 C, vdd 1.71 V under vdd_hv 3.465 V the two CGs carry 2.51 V of DC, and a divider returned to vss puts the step on the lower CG.
     - serious
     - Paired corners in nipdrive_hv.limits.toml, the upper-gate divider from vdd_hv to vdd, and balun_out retuned so that the CG peaks sum under 3.96 V.
     - vds_peak at every corner of the variant. Open.
   * - J2
     - With vdd_hv up and vdd absent the lower CG holds 2.4 to 3.0 V.
     - serious
     - The upper-gate bias collapses, or a clamp holds the lower CG's drain, without vdd.
     - The powerdown bench with both supplies ramped in both orders. Open.
   * - J3
     - A 20 uA upper-gate divider adds up to 22.4 uA to the off current.
     - serious
     - At most 2.5 uA of high-resistance poly, and the off-current row counts the vdd_hv pin.
     - off_current at -40 and 125 C at every corner of the variant. Open.
   * - J4
     - 11 times iref gives 5.33 mA a side and 36 mW on the 3.3 V stage.
     - serious
     - About 3.4 mA a side by the variant's own replica ratio.
     - dc_power, the replica and loop rows in the variant. Open.
   * - J5
     - The lower CG's drain sits about 0.7 V above the replica CG's, which costs 12 to 45 mV of replica V_DS error.
     - moderate
     - The variant's replica CG sized again over the five supply pairs.
     - replica_vds in the variant. Open.

Envelope impedance attempts
---------------------------

Each attempt ran ``make zenv`` at tt with R_CG of 200 ohm and 2 kohm and reads \|Z_env\| at 20 MHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - CG pair a side
     - C_CG
     - 200 ohm
     - 2 kohm
     - Change
   * - 1
     - 22 fingers
     - 2 pF
     - 17.60 ohm
     - 18.01 ohm
     - 2.4%
   * - 2
     - 34 fingers
     - 1 pF
     - 14.66 ohm
     - 15.08 ohm
     - 2.9%
   * - 3
     - 32 fingers
     - 1 pF
     - 15.01 ohm
     - 15.41 ohm
     - 2.7%
   * - 4 (now)
     - 32 fingers
     - 2 pF
     - 15.02 ohm
     - 15.55 ohm
     - 3.5%

A C_CG of 5 pF with the 32-finger pair gave 3.3%. The term that R_CG sets stands in quadrature with 1/g_m of the CG, so \|Z_env\| moves with its square. A 6% change needs about 0.7 pF of CG gate capacitance at 2 kohm, more than twice what a 32-finger CG of 0.15 um has, and a wider CG loads the CS drains at the carrier. The published design had a 3.69 pF device.
