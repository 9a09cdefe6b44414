Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and the fix that now stands. Every figure here comes from schematic transistors, unless the entry names the extracted core, in `signoff sim` runs of one bench at one corner, the make targets that an entry names, or scratch ngspice decks of the same netlists, made on 2026-12-20 and 2026-12-21 while the design was in progress.

Cascode finger count against the replica
----------------------------------------

The first CG pair had 24 fingers a side against 22 in the CS pair, so the two-finger replica could not copy both at the same current density. The CG pair now has 22 fingers, which is even, so its sources stay outermost.

Unrealistic transformer values
------------------------------

An unbounded fit of the balun values to gain, match and stability reached 27 dB of gain with 27 nH and 49 nH windings and a 33 kohm R_f. Such windings do not fit beside the core and the gain would not survive the corners. The fit now keeps each winding between 0.5 and 8 nH, keeps R_f between 1 and 3 kohm, and caps the gain it rewards at 14 dB while it asks for S11 below -16 dB from 2.35 to 2.53 GHz. The fit was a scratch script over the core's two-port from ngspice and is not kept in the project. The sparam bench checks the resulting values of circuit/balun.spice at every corner.

Winding capacitance underestimated
----------------------------------

The first balun gave each winding end 40 fF into the substrate. The kit's 10 nH centre-tapped inductor has 224 fF at each end, so the tuning was off once real windings were assumed. The oxide capacitance and substrate resistance now scale with inductance from that kit model, and the tuning capacitors were fitted again with them in place.

R_CG bench without the supply
-----------------------------

The first rcg deck biased R_CG at 0.1 V, and `signoff` refused it because the deck never used the corner's supply. R_CG sits between cg_ref at vdd and the CG gates, so the deck now holds both ends near vdd with 50 mV across.

iref headroom at ss_cold
------------------------

The first follower was an nfet_01v8_lvt. With body effect its V_GS was about 0.8 V at ss_cold, which left the pfet source of iref only 70 mV, and the replica carried 224 uA instead of 500 uA. The follower is now a native nfet_05v0_nvt with 0.45 to 0.75 V of V_GS.

Follower load of a resistor alone
---------------------------------

With a resistor as the follower's load, the iref headroom spread from 0.32 to 0.84 V over the corners, and at ff, 125 C and 1.89 V the replica CG fell into triode with the current ratio 6.7% high. The CS gate voltage and the follower's V_GS both fall in fast and hot silicon while vdd rises. A sink whose gate sits one CG V_GS below vdd now draws more current exactly there, and holds the headroom between 0.32 and 0.40 V.

Tracking sink fed from the replica
----------------------------------

The tracking sink first took its gate from rep_source, which closed a positive local loop with a gain of 0.86. Its gate now comes from a small CG copy of its own.

Centre-tap bypass inside the replica loop
-----------------------------------------

With the replica CS gate on cs_bias, the balun_in centre-tap bypass sat inside the loop, and a 10% step of iref overshot by 35 to 40%. The follower now drives cs_bias through 1.5 kohm and the replica gate stays on the follower's own node.

MIM copies made with mult
-------------------------

The kit's MIM model ignores `mult`, so the cg_bias decoupling was 1.8 pF instead of 18 pF and the centre-tap bypass 1.8 pF instead of 7.3 pF. Both now use `m`.

Bench reference mirror too short
--------------------------------

The first bench pfet mirror (L 0.5 um) had lost 5% of its current at 0.6 V across it, so it was no 0.3 V source. It is now L 1.2 um and W 200 um. L 1.0 um was also avoided, because it sits on a model bin edge for the pfet and the native device.

Floating substrate of R_f
-------------------------

The substrate terminal of R_f was first tied to its own middle node and then to a vss that was not a port of `feedback`. The floating node made ngspice fall back to a transient operating point, which `signoff` only notes, and the benches read a wrong bias. `feedback` now has a vss port.

Operating point after a transient
---------------------------------

In one ngspice session, an operating point that follows a transient is wrong once the balun's coupled inductors are present (drains near 0 V and 0.17 mA). The command benches now reset the circuit before each analysis, which keeps the mismatch sample, and they send the save list again after each reset because a reset drops it.

Two-point AC sweep
------------------

`ac lin 2 f1 f2` does not return f2, so the two-tone bench sweeps three points for its first drive.

Compression search too long
---------------------------

The first compression search started too low and took 13 transients. It now starts at the drive for +4 dBm of linear output and takes about ten.

Peak V_DS above 1.98 V
----------------------

With 450 ohm of differential drain load, the drains swung far before compression, and the CG saw 2.04 to 2.09 V at P1dB. The output balun was refitted for about 220 ohm, which drops the gain by about 1.5 dB and the CG's peak to 1.65 to 1.86 V.

S11 at the slow corners
-----------------------

A balun fitted at tt alone gave -17.6 dB of S11 at tt but -7.9 dB at ss_hot, because the MIM capacitors are 11.5% high there and the match moved down in frequency. The balun values are now fitted to the core's two-port at all four corners at once, which gives -10.5 dB at ss_hot.

Replica V_DS error
------------------

A replica CG with two fingers copied the core's CS V_DS 25 mV low at tt and 33 mV low at ff_cold, because its drain sits 0.4 V below the core CG drains. Three fingers against 22 overshot to +24 mV at ss_hot. With the CG pair widened to 32 fingers for the envelope termination, four replica fingers keep the error between -15 and +11 mV.

Peak V_DS at slow, cold silicon on the high supply
--------------------------------------------------

At ss with 1.89 V, -40 C and low passives (the corner ss_cold_hv), P1dB is highest (10.05 dBm), and the CG reached 1.983 V at P1dB against the 1.98 V row. None of the four first corners reached this case. The cause is the load line: at 2.14 nH on the output balun's secondary, the drains swung to about 3.05 V before compression. The secondary is now 2.7 nH with the drain tuning MIM unchanged, which gives the drains about 15% less differential load. `signoff sim signoff/nipdrive.toml compress --corner ss_cold_hv` on schematic transistors gave 1.836 V at 9.76 dBm of P1dB with it, and sparam kept 14.24 dB of gain and -10.87 dB of S11 at ss_hot. A CG twice as wide was the other lever, but its source rises by only 20 mV and it costs gain, S11 and replica tracking.

Input match moved by the extracted core
---------------------------------------

With the core extracted, the gate wiring added capacitance at the CS gates and the match moved down in frequency: S11 fell to -9.84 dB at ss_hot while ff_cold improved to -24.4 dB. The gate tuning MIM of balun_in went from 15 to 14.3 um a side, which `signoff sim signoff/nipdrive.toml sparam` on the extracted core put at -12.75 dB at ss_hot and -13.29 dB at ss_cold_hv, the two worst corners. 14 um gave -11.66 dB at ss_cold_hv and 14.5 um -11.98 dB at ss_hot.

Gate voltages of extracted devices
----------------------------------

The first V_GD and V_GS peaks took the drain and source from each device's terminal order. Magic names the two diffusions of an extracted finger in no set order, so on the extracted core V_GD and V_GS were swapped on about half the fingers and the peaks were wrong. The compress bench now takes the source at each time point as the lower diffusion of an n-type device (the higher one of a p-type device), with the type read from the bulk, and stops if the bulk lies between the two.

Loop rows blind to the compensation capacitor
---------------------------------------------

The loop bench's phase margin stayed near 85 degrees with the 3.2 pF compensation MIM cut a hundredfold, because another pole then sets the crossing, at 1.4 GHz instead of about 70 MHz (a copy of the project, tt, schematic). A row on the phase margin alone would pass that slip. The row loop_unity_gain now holds the crossing to 250 MHz, a decade below the carrier.

Model orbit outside its fitted grid
-----------------------------------

The first grid of the block fit reached 1.15 times the linear -3 dBm orbit. In `python3 -m nipdrive.model --corner tt` on the schematic amplifier, the model's own orbit at -3 dBm reached 141.9 mV of v_ds against 135.4 mV of grid, because the envelope and 2f0 voltages add to the carrier swing at the drain, so the model bench stopped. The grid now reaches 1.3 times the linear orbit (153 mV of v_ds at tt), and the bench still stops if an orbit at -6 or -3 dBm leaves it.

Model loads realised by derivatives
-----------------------------------

The first model realised each complex load R + jX at its band centre as R plus X/w times a time derivative. A negative X is then a negative inductance inside the loop of g_m1, and with the CG four times wider the model's transient failed at once (timestep too small) while it had run at the product's width. Each load is now (R + X) x - 2X lag(x), with lag a first-order low-pass at the band centre, which gives the same R + jX there and takes no derivative of a signal in the loop. The product's figure hardly moved: `python3 -m nipdrive.model --corner tt` on the schematic amplifier gave 1.24 dB of model_agreement before and 1.25 dB after.

Power-down inverter on the raw supply
-------------------------------------

The first power-down inverter had a 4 um pfet on vdd. At the rated input the chip's vdd carries 2f0 ripple from the output balun's centre tap through the bench's 0.5 nH bond wire (1.796 to 2.003 V at ff_cold), and the pfet reached 2.005 V of V_GD on the falling edge at ff_cold. Its strong pull-up also charged enable_b within about 1 ns, the edge coupled through the series pfet's gate-drain overlap into bias_node (+16 mV), and the CG reached 1.982 V of V_DS at ss_cold. The same pfet on cg_ref at 4 um pulled its charge from cg_ref and dipped the CG gate (1.984 V). The pfet now sits on cg_ref, the supply filtered through 10 ohm and 18 pF, at 0.5 um, and the worst peak of the powerdown bench is 1.977 V at ss_cold with turn-off in 12 to 17 ns (powerdown bench, schematic, all five corners).

Enable fed from the rippling supply
-----------------------------------

The benches first held enable high through 1 kohm from the chip's vdd node, so enable carried the same 2f0 ripple and the copy-load switch, whose gate is on enable, reached 1.986 V of V_GD at ff_cold at the rated input into 50 ohm (``make loadpull`` at 3dc9741, extracted core). An SoC drives enable from a register on its own supply, so the benches now take it from the bench source through the same 1 kohm, as the powerdown bench does.

Peaks read at too coarse a step
-------------------------------

A 10 ps step read the CG's V_DS 6.6 mV high against a 1 ps run at ss_cold, 5 ps 1.9 mV and 2 ps 0.2 mV, which put ss_cold at the limit. The powerdown bench's falling-edge run, which holds the largest peaks, now steps at 5 ps.

Falling edge from an unsettled state
------------------------------------

With one run at the rated input and a 130 ns on segment, the output still moved 0.25 dB at its end at ss_cold, so the falling edge started from a smaller swing and read its peak low. The falling edge now starts from the on-state operating point after 40 ns of tone, which leaves it 0.005 dB short of its settled level.

Window averages lagging the output
----------------------------------

The powerdown bench first timed turn-on to the last 10-cycle window outside the 0.5 dB band, which read up to half a window early. It now times it to the end of the first window inside the band, an upper bound.

Magic's junction areas of dummies
---------------------------------

A device whose source and drain share a net gets the whole node's diffusion in Magic's netlist, even with its gate on another net, so ``make junctions`` found source_p 116% and vss 106% over the schematic. Every dummy now has its two strips on two nets.

Via1 under via2
---------------

Via2 painted over via1 split the via1 contacts and gave 520 metal1-overlap errors in the DRC. The via2 columns now sit between the via1 columns. Via3 stacked on via2 is clean.

Wide-metal spacing of the bands
-------------------------------

Bands 3.2 um tall count as wide metal and need 0.28 um (metal2) and 0.4 um (metal3) of spacing. The bands now end 3.6 um from the row centre, and metal3 keeps 1.75 um from the centre trunks.

Supply short at the return bar
------------------------------

The first vss bus ran its metal3 down to the return bar and crossed the vdd metal3 line, which LVS found as a short of vdd to vss. The bus metal3 now stops 0.35 um above it.

Length of diffusion at the replica
----------------------------------

With the kit's sa and sb terms, one-finger dummies in rings of their own put the replica ratio at 13.35 (schematic idle bench at tt), and one dummy finger a side in the replica's diffusion still gave about 12.3, because the replica's two fingers sit near the diffusion ends and the units' fingers mostly don't. The replica CS now sits between seven dummy fingers a side (11.03).

Line load stopping the transient
--------------------------------

The 50 ohm line that sets a load on a VSWR circle stopped ngspice at 5.3 ns with "timestep too small" at 2:1 and 0 degrees, ss_cold_hv. The line now carries rel=100 abs=100, which moves the peaks by 0.1 mV at 2:1 and 45 degrees against the default settings.

Load-mismatch records too long
------------------------------

Extracted transients of 70 ns took 150 to 230 s of CPU each, too many for the 135 cases. The mismatched runs take 30.3 ns (20 ns of settling and 25 cycles), which agree with 70 ns runs at each corner's P1dB drive within 0.5 mV and 0.01 dB.

Secant tolerance against the peak
---------------------------------

Near P1dB the compression grows 0.15 to 0.2 dB per dB of drive, so 0.01 dB of compression moves the CG's V_DS by about 4 mV. The secant search must land within 0.01 dB of 1 dB, the loosest tolerance that keeps vds_peak within 5 mV of the stepped search.

Idle bench on the resistive core
--------------------------------

The idle bench at its 20 ps step ran past 70 minutes of CPU a corner on the core extracted with resistance and capacitance (about 11,000 resistors). ``make rc-idle`` records DC averages only, so its copy of the deck steps at most 1 ns, and a corner takes about six minutes. At tt it gives the same ratios (10.791 and 10.794) as an operating point of the same netlist.

Iref switch leaking in power-down
---------------------------------

With enable low, the iref series pfet xpd_iref (L 0.15 um, 280 um) sits at a V_SG of about 0, because enable_b equals cg_ref and the pin is a few millivolts below it. The off current was 28.2 uA at ff, 1.89 V, 125 C and 4.55 uA at tt, 125 C (schematic), while the five sign-off corners read 1.04 uA at most, because none is fast and hot. The switch is now L 0.25 um at 560 um (1.48 uA at ff, 1.89 V, 125 C on the schematic), and the off_current row runs on its own bench at -40 and 125 C at every corner.

Zero from an average past the end of the run
--------------------------------------------

ngspice's ``meas ... avg`` over a window that lies past the end of the transient returns 0 without an error, so an offstate run cut short would have printed 0 uA and met the row. The deck now checks its last time point and prints an ``Error:`` line instead of figures, which voids the run.

Via tabs on the tap rings
-------------------------

A bare via1 on a 0.23 um ring rail failed the metal1 and metal2 enclosure rules (m2.5, via.5a), and a cut on the rail's inner side came 0.10 um from the gate bar (m1.2). The tabs now draw metal1 and metal2 0.05 um past the cut along the rail, with the cut on the rail's outer side.

Metal3 islands in the strip bands
---------------------------------

The metal3 islands that lift one net of the interleaved drain and vss bands through the other net's metal3 plate sat 0.3 um from the plate, under the 0.4 um spacing to wide metal3 (met3.3d). The holes are now 0.4 um, and the outer CS island moved so that the plate between two holes stays at least 0.3 um wide.

Longer iref switch against the cell ring
----------------------------------------

At L 0.25 um the finger pitch is 0.54 um, so each 28-finger half of xpd_iref is 16.8 um wide and no longer fitted between the cell ring and the vdd spine. The cell ring moved 2 um left, and the cell grew from 6848 to 7070 um^2.

Source contact of the CG copy
-----------------------------

The 2 by 2 via1 pads of the CG copy (xcopy) did not fit inside its gate loop and guard ring. The copy now has no ring of its own (the replica CG's ring is 1.2 um away) and one gate contact, which moves its diffusion 0.155 um off the placed centre, so the pads are drawn from the diffusion's centre.

Mismatch samples on every named bench
-------------------------------------

``signoff sim --samples N`` gives every bench it names N samples, not only the benches whose rows have samples. The first 20-seed comparison of the two core netlists therefore also ran carrier and kick on every sample, about 7,700 s of CPU on the per-finger netlist, and was stopped. ``make merge-compare`` now runs the nominal benches with ``--samples 0`` and only idle and twotone with samples.

Circular extraction with a configured netlist
---------------------------------------------

``signoff extract`` copies the netlist that a configuration names as ``extracted`` rather than extracting, so on a clean clone it would look for the merged netlist before Magic's existed. ``make extract`` now extracts through a copy of the core's configuration without that key and merges the result.

Resistance extraction lost to the merged netlist
------------------------------------------------

With ``extracted`` set, signoff simulates that netlist whatever ``parasitics`` says, so ``make rc-idle`` would have simulated the capacitance-only merged netlist and reported it as the resistive core. Its copy of the configuration now drops the key, and a test checks it.

Package targets on the per-finger netlist
-----------------------------------------

The package's own extracted view (``make loadpull``, ``make compress-compare``, ``make touchstone``, ``VIEW=extracted``) still read Magic's per-finger netlist after signoff moved to the merged one, so the load-mismatch record started at several times the CPU that it needed, on a netlist that the sign-off no longer simulates. It was stopped, and the view now takes the configuration's ``extracted`` netlist.

Powerdown bench outside signoff
-------------------------------

``make crossings`` could not run the powerdown bench: its post command reads three raw files, and the crossings runner handed a post command one raw path only. The post command also found its devices in the deck's own text, where signoff puts the upper levels, while a deck run outside signoff includes them from files. The runner now gives such a command the run folder and supply as signoff does, and the post command reads the project's included files too.

Electromigration current at the wrong corner
--------------------------------------------

The strap table took its P1dB current from ff_cold, on the belief that it draws the most. On the extracted core ss_cold_hv draws 9.0 mA a side at P1dB and tt 8.6 mA, against 7.9 mA at ff_cold. Those corners are cold, where the allowance is far above the 125 C one, so the table now takes the largest P1dB current found at 125 C, 7.95 mA a side at ff, 1.89 V, 125 C, and every strap still holds by 11% or more.

Rated input too high at a crossing
----------------------------------

``make crossings`` with the powerdown bench found the n-side CG at 2.013 V at ss, 1.89 V, -40 C with high passives, in the on state with the bench's -3.43 dBm tone, the absolute maximum input of the datasheet. The overdrive sweep that set that rating ran at ff_cold, ss_cold and ss_cold_hv only, and the high passives raise the gain at the slow, cold, high-supply corner. The sweep now runs at that crossing too, which puts the limit at -4.01 dBm, and the datasheet's ratings for 50 ohm, 2:1 and 3:1 come from it. The powerdown bench keeps its -3.43 dBm tone, and its miss at the crossing is listed in signoff/pending.

Any-load rating checked at one phase
------------------------------------

The any-load input of -13.43 dBm did not hold: near it, the open circle's load at 22.5 degrees put 2.06 V on the CG at ss_cold, and more at the crossing of ss, 1.89 V, -40 C with high passives. ``make loadpull`` bisected the drive only at the phase that was worst at the rated input, and the worst phase moves with the drive. At low drive the open circle's worst load lies between two of the eight phases that the record ran. The record now runs sixteen phases, runs every phase at each bisected drive, and bisects again at any phase still over 1.98 V, and a test with a phase worst only at the derated input guards it. The any-load rating is -14.60 dBm, set by the crossing at 22.5 degrees.

CG-width record without the model
---------------------------------

``make cg-width`` loads the Verilog-A model beside each width, but the target did not build it, so on a clean clone every one of its 18 cases failed for want of build/model.osdi. The cases failed loudly rather than dropping their model columns. The target now depends on ``model``.
