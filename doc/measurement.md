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
| compress | `python3 -m nipdrive.compress` | `op1db_dbm`, `vds_peak_v`, `pae_pct` (also `ip1db_dbm`, `gain_small_db`, `pdc_mw`) |
| twotone | `python3 -m nipdrive.twotone` | `imd3_dbc`, `asym_db`, `imd3_lower_dbc`, `imd3_upper_dbc`, `pout_tone_dbm` (also `pav_tone_dbm`) |

The carrier deck runs in its own run folder and writes `carrier.raw` there with `write`. The post script reads it from `$SIGNOFF_DIR`, and it refuses a file older than the run's deck.

The compress and twotone benches write their deck from `benches/tone_bench.sp`, which includes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and the upper levels from the project root. Each bench drives one ngspice process in pipe mode, so every analysis of a mismatch sample sees the same draw. Before each analysis the circuit is reset, because an operating point that follows a transient in the same ngspice session is wrong when coupled inductors are present (the drains fall to 0 V). A reset keeps the mismatch sample. The tone amplitudes are then set with `alter`.

The compress bench measures the small-signal gain at -30 dBm available, steps the drive by 2 dB from the level that gives +4 dBm of linear output until 1 dB of compression is bracketed, halves the bracket three times, and runs once more at the drive that linear interpolation puts at 1 dB. It reports the output power of that last run as `op1db_dbm`. The same run gives `vds_peak_v`, the largest |V_D - V_S| over the record of every MOS in the simulated netlist (dummies, the mirror and the bench's reference mirror included), and `pae_pct`, which is 100 (P_out - P_av) / P_dc with P_dc the supply voltage times the mean current of the bench source. Expect about ten transients.

The twotone bench takes the first drive from an AC gain at both tones and then runs at most three transients until the mean output per tone is within 0.1 dB of -6 dBm. Each later drive is corrected on the measured slope of output against drive.

You can run either bench outside signoff with `--corner`, in build/nipdrive/BENCH/CORNER. Both benches print their CPU time (`cpu_s`, and `cpu_transient_max_s` for the longest transient) and exit non-zero when a simulation fails or a figure can't be made.

## Make targets

| Target | What it does | Output |
|---|---|---|
| `make test` | pytest, then `signoff run` on every configuration in signoff/ except the limits files | the verdicts |
| `make twotone CORNER=tt POUT=-6 SPACING=20e6` | both IMD3 sidebands at one corner, with the bench's own code | printed figures, runs in build/nipdrive/twotone/CORNER |
| `make zenv RCG=200` | impedance at one CS drain (the CG source) from DC to 200 MHz and from 0.5 to 10 GHz, for the envelope (common mode) and the carrier (differential) | build/nipdrive/zenv/.../zenv_*.csv and .png, and `zenv_20mhz_ohm` |
| `make kfactor` | Rollett K and mu from 10 MHz to 10 GHz from an ngspice `.sp` run with 50 ohm ports | build/nipdrive/kfactor/CORNER/kfactor.csv, kfactor.png, nipdrive.s2p, and `k_min`, `mu_min` |
| `make rcg-sweep` | Z_env at 20 MHz and both IMD3 sidebands at -6 dBm per tone for R_CG of 140, 200, 500, 1000 and 2000 ohm at tt | doc/data/rcg_sweep.csv |

You run these targets from the project root. They run ngspice outside signoff. They build their header from the kit's `sky130.lib.spice` section for the corner in the same way that signoff does (the include lines written out, the passive corner swapped in, then `.temp` and `.param vdd`), take the corners from the limits file, and concatenate the leaf cells that `signoff/nipdrive.toml` lists. A `.spiceinit` with signoff's settings (`ngbehavior=hsa`, one thread) is written into each run folder. Without `RCG`, `make zenv` uses the product's R_CG. With it, `make zenv` and `make rcg-sweep` use a copy of the netlist in which only the length of R_CG is changed, since res_generic_po is linear in its length. The value printed as `rcg_ohm` is measured in the same run.

The extracted core is not yet run by `make twotone`, because the core has no layout yet.
