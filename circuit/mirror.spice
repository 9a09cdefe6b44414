* mirror: cascode replica bias for the CS gates

.subckt mirror iref bias_node follow_gate rep_source cs_bias cg_ref enable vdd vss

* Replica of one side at 1:11, two 7.5 um CS fingers against the core's 22
* The replica CG has four fingers against the core's 32, one more than 1:11. Its drain
* sits 0.4 V below the core CG drains, and the lower current density offsets
* the drain-induced barrier lowering that would pull rep_source 15 to 33 mV low.
xrep_cs rep_source follow vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=15 nf=2 ad=2.475 as=2.475 pd=15.66 ps=15.66
xrep_cg bias_node cg_ref rep_source vss sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=4 ad=4.95 as=7.425 pd=31.32 ps=46.98

* Replica dummies in the replicas' own diffusions, gates on vss
* Seven fingers each side of the replica CS, their strips alternately on
* rep_source and vss so that each has two diffusion nets. They put the CS's
* fingers 3.67 um from the diffusion ends, where the kit's length-of-diffusion
* terms match the 11-finger units (make sa-sb). One finger each side of the
* replica CG, inner strip on rep_source and outer strip on vss.
xrep_cs_dummies rep_source vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=105 nf=14 ad=19.2281 as=19.2281 pd=123.2525 ps=123.2525
xrep_cg_dummy1 rep_source vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=0.1359 as=1.3734 pd=0.9737 ps=8.8038
xrep_cg_dummy2 rep_source vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.5 nf=1 ad=0.1359 as=1.3734 pd=0.9737 ps=8.8038

* Follower from the replica drain, 10 to 200 uA
* A native 5 V device follows with 0.45 to 0.75 V of V_GS despite its body
* effect. An lvt follower needs about 0.8 V at ss_cold, which leaves the
* iref source only 70 mV there. Its gate is a port of its own, joined to
* bias_node one level up, so that the loop bench can break the loop there.
xfollow vdd follow_gate follow vss sky130_fd_pr__nfet_05v0_nvt l=1.2 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Follower load that tracks vdd
* The sink's gate sits one CG V_GS below vdd, so it draws more at high supply
* and in fast or hot silicon, just where the CS gate voltage drops. The
* follower's V_GS then rises with it and holds iref 0.32 to 0.40 V below vdd.
* A resistor alone lets this spread from 0.32 to 0.84 V, which leaves the
* replica CG in triode at ff, 125 C, 1.89 V. The gate comes from its own CG
* copy because one on rep_source closes a positive loop with a gain of 0.86.
xtrack follow track vss vss sky130_fd_pr__nfet_01v8 l=1.2 w=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xcopy vdd cg_ref track vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Sink of 200 um and copy load of 40 um, drawn as 20 um segments in series
xsink1 follow sink1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xsink2 sink1 sink2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xsink3 sink2 sink3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xsink4 sink3 sink4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xsink5 sink4 sink5 vss sky130_fd_pr__res_high_po w=0.35 l=20
xsink6 sink5 sink6 vss sky130_fd_pr__res_high_po w=0.35 l=20
xsink7 sink6 sink7 vss sky130_fd_pr__res_high_po w=0.35 l=20
xsink8 sink7 sink8 vss sky130_fd_pr__res_high_po w=0.35 l=20
xsink9 sink8 sink9 vss sky130_fd_pr__res_high_po w=0.35 l=20
xsink10 sink9 vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xcopy_load1 track copy_mid vss sky130_fd_pr__res_high_po w=0.35 l=20
xcopy_load2 copy_mid copy_foot vss sky130_fd_pr__res_high_po w=0.35 l=20

* Feed cs_bias through 1.5 kohm and keep the replica gate on the follower,
* so that the large bypass at the balun_in centre tap stays outside the loop.
* With the replica gate on cs_bias, a 10% step of iref overshoots by 35 to 40%.
xisolate follow cs_bias vss sky130_fd_pr__res_high_po w=0.69 l=2

* Compensation, 3.2 pF as four 20 um units
* Puts the loop's unity gain near 100 MHz, far below the carrier. The kit's
* MIM generator stops at 30 um a side, so the capacitor is an array.
xcomp bias_node vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4

* Power-down inverter
* The pfet sits on cg_ref and is narrow. On vdd it saw the supply's 2f0
* ripple at the rated input (2.00 V of V_GD at ff_cold), and a strong pull-up
* kicked the bias on the falling edge, which lifted the CG's V_DS above 1.98 V.
xinv_p enable_b enable cg_ref cg_ref sky130_fd_pr__pfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Series switch from the iref pin
* A pfet because bias_node sits 1.38 V up at ss_cold, where an nfet gated
* from 1.71 V would have 0.33 V of V_GS. 62 ohm would eat the 31 mV of iref
* headroom left there. At L 0.15 um it leaked 28 uA with enable low at ff,
* 1.89 V, 125 C, so it is drawn at L 0.25 um and twice the width, as 56
* fingers of 10 um in two halves.
xpd_iref bias_node enable_b iref vdd sky130_fd_pr__pfet_01v8 l=0.25 w=560 nf=56 ad=81.2 as=87.0 pd=576.24 ps=617.4

* Power-down pull-downs on the follower gate and cs_bias
xpd_bias bias_node enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_cs cs_bias enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Copy load foot, about 150 ohm against the 38 kohm load
* xcopy's gate stays on cg_ref at vdd in power-down, so its load is opened here.
xpd_copy copy_foot enable vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends mirror
