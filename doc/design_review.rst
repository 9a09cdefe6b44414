Design review
=============

The plan was reviewed before any design work by reading and hand calculation against the specification, the locked rows and the kit's model files. A second reading of the plan added two cases (C1 and C2). The table keeps each finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures are from schematic transistors in `signoff sim` and `signoff run` of signoff/nipdrive.toml on 2026-12-20, unless a line says otherwise.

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
     - V_CG is vdd itself, fed through a 10 ohm poly filter (cg_bias). The drain load is about 220 ohm differential, so compression comes before the swing grows.
     - Row vds_peak at every corner: 1.65 to 1.86 V, worst on the CG at ss_cold. The recorded V_CG sweep at ff_cold is not run yet and is listed in signoff/pending.
   * - R2
     - A dummy or decoupling MOS on a drain node sees 2.6 V at ff_cold P1dB.
     - serious
     - The CG pair has 32 fingers a side, an even count with the sources outermost. CG dummies tie gate, drain and source to the CG source, CS dummies to vss, and no MOS touches drain_p or drain_n.
     - vds_peak_v scans every MOS of the simulated netlist, dummies, mirror and bench mirror included. LVS of the dummy ties comes with the layout (signoff/pending).
   * - R3
     - 10 dB of overdrive past P1dB at ff_cold puts about 2.4 V across the CG, and no row looks past P1dB.
     - serious
     - An absolute maximum input in the datasheet, from a recorded sweep.
     - Not run yet. The overdrive sweep and the datasheet are listed in signoff/pending.
   * - R4
     - A 1:50 diode replica mismatches the core by -15% to +20% across corners.
     - serious
     - A 1:11 cascode replica with the core's finger width, its CG gate on cg_ref, and a native follower from its drain to cs_bias. The replica CG has four fingers against 32 in the core, which offsets the drain-induced barrier lowering of its lower drain voltage.
     - Rows dc_power (20.24 mW at tt) and bias_loop (0% overshoot at every corner). The idle bench prints each side's current over iref (11.01 to 11.04) and the replica's V_DS error (-15.0 to +10.5 mV) at every corner, and rows replica_ratio_p, replica_ratio_n and replica_vds hold them to 5% and 20 mV. Quiescent current over the mismatch seeds is not recorded yet (signoff/pending).
   * - R5
     - At the g_m3 zero a derivative fit of the cubic term vanishes, and a six-coefficient model misses by 6 to 8 dB.
     - serious
     - Fit by least squares over the orbit of the -6 dBm run, and bias on the side of the zero where the cubic term dominates. The CS pair runs at 33 uA/um, just past the zero.
     - The model and its bench are not built yet (signoff/pending, row model_agreement).
   * - R6
     - With a 3.4 kohm divider as the V_CG source, R_CG from 2 kohm to 200 ohm moves IMD3 by 0.08 dB.
     - serious
     - V_CG from vdd through 10 ohm with 18 pF of decoupling: 8.1 to 12.4 ohm at 20 MHz over the corners, bench supply included.
     - ``make zenv RCG=200`` and ``RCG=2000`` give 15.02 and 15.55 ohm at 20 MHz, a change of 3.5% against the 6% asked. Three attempts are below. ``make rcg-sweep`` records both IMD3 sidebands in doc/data/rcg_sweep.csv. Listed as unmet in signoff/pending.
   * - R7
     - Two-tone runs of 60 s, three per search, over every corner and 20 samples, exceed 30 minutes of CI.
     - serious
     - First drive from an AC gain, at most three transients each under 30 s, P1dB by 2 dB steps and bisection in ten transients.
     - Each bench prints its CPU time: 11 to 20 s a two-tone transient, one to two transients a search, about 100 s a compression run. The whole of ``.ci/run`` took 2 minutes on 8 cores (14.5 minutes of CPU).
   * - R8
     - R_f loads each drain and leaves OP1dB 0.9 dB above its limit.
     - minor
     - 5.3 mA a side from the 484 uA that the bench mirror delivers, R_f of 1.9 kohm.
     - Row p1db at every corner: 7.78 to 9.62 dBm.
   * - R9
     - R_CG drawn 1 x 4 um falls to 132 ohm at ff_cold with 3 sigma of its own mismatch.
     - minor
     - R_CG is 2 um wide and 8.1 um long.
     - Row rcg_cdm, 20 samples at every corner: 157.7 ohm least, at ff_cold.
   * - R10
     - R_f and the gain move the input resistance from 170 to 380 ohm across corners, and the S11 margin falls to 1.4 dB.
     - minor
     - The balun values were fitted to the core's two-port at all four corners at once, with the MIM and resistor corners applied.
     - Row s11 at every corner: -21.0 dB at tt to -10.5 dB at ss_hot. The run on the extracted core comes with the layout (signoff/pending).
   * - C1
     - The iref node sits one CS V_GS plus one follower V_GS above ground, near 1.6 V at ss_cold, so a real pfet source at vdd drops out, while an ideal bench source hides it.
     - serious
     - Every testbench feeds iref through a mirror of kit pfets on vdd that needs 0.3 V. The follower is a native nfet_05v0_nvt, and its load tracks vdd, so the iref node stays 0.33 to 0.40 V below vdd.
     - Row iref_headroom of the project's configuration holds the idle bench's iref_headroom_v to 0.3 V at every corner: 0.33 V least, at ss_cold. Fixed.
   * - C2
     - The drawn core has no configuration that checks its layout, and one sparam deck on the schematic would pass gain and S11 without the layout ever being simulated.
     - serious
     - The core gets a kind analog configuration with DRC, LVS and extraction when it is drawn, and sparam then runs twice: gain and S11 on the extracted core, K and mu on schematic transistors.
     - Not built yet, listed in signoff/pending (nipdrive_core, sparam_split).

Envelope impedance attempts
---------------------------

Each attempt ran ``make zenv`` at tt with R_CG of 200 ohm and 2 kohm and reads |Z_env| at 20 MHz.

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

A C_CG of 5 pF with the 32-finger pair gave 3.3%. The term that R_CG sets stands in quadrature with 1/g_m of the CG, so |Z_env| moves with its square. A 6% change needs about 0.7 pF of CG gate capacitance at 2 kohm, more than twice what a 32-finger CG of 0.15 um has, and a wider CG loads the CS drains at the carrier. The published design had a 3.69 pF device.
