* balun: lumped input and output transformers

* The kit has centre-tapped spiral inductors but no transformer, so the
* windings here are L elements coupled by K, the one place in the IP where
* they stand. Each winding has a series resistance for Q 12 at 2.42 GHz and,
* as in the kit's inductor models, oxide capacitance at each end into a lossy
* substrate node. Oxide capacitance (22.5 fF/nH) and substrate resistance
* (53.6 ohm.uH / L) are scaled from the kit's 10 nH sky130_fd_pr__ind_05_220.
* A centre-tapped winding is two halves coupled at 0.6, so its total L is the
* one named, and a coupling of 0.671 to each half gives k 0.75 to the whole.
* Tuning capacitors are kit MIM.

* Input: 50 ohm single-ended to the CS gates, centre tap to cs_bias
.subckt balun_in rf_in gate_p gate_n ct vss
.param lpri=1.69n lsec=8n lhalf={lsec/3.2} qw=12 w0={2*3.14159265*2.42e9}

* Primary, rf_in to vss
lpri rf_in pri_r {lpri}
rpri pri_r vss {w0*lpri/qw}

* Secondary halves around the centre tap
lsec_p gate_p sec_p_r {lhalf}
rsec_p sec_p_r ct {w0*lhalf/qw}
lsec_n ct sec_n_r {lhalf}
rsec_n sec_n_r gate_n {w0*lhalf/qw}

* Couplings
kpri_p lpri lsec_p 0.671
kpri_n lpri lsec_n 0.671
khalves lsec_p lsec_n 0.6

* Oxide and substrate
cox_in rf_in sub_in {22.5f*lpri/1n}
rsub_in sub_in vss {53.6e-6/lpri}
cox_gp gate_p sub_gp {22.5f*lsec/1n}
rsub_gp sub_gp vss {53.6e-6/lsec}
cox_gn gate_n sub_gn {22.5f*lsec/1n}
rsub_gn sub_gn vss {53.6e-6/lsec}

* Gate tuning, 0.41 pF differential, centred on the extracted core
xtune_gate gate_p gate_n sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3

* Centre-tap bypass, 7.3 pF
xbypass ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
.ends balun_in

* Output: CG drains to 50 ohm single-ended, centre tap to vdd
.subckt balun_out drain_p drain_n ct rf_out vss
.param lpri=6.1n lsec=2.7n lhalf={lpri/3.2} qw=12 w0={2*3.14159265*2.42e9}

* Primary halves around the centre tap
lpri_p drain_p pri_p_r {lhalf}
rpri_p pri_p_r ct {w0*lhalf/qw}
lpri_n ct pri_n_r {lhalf}
rpri_n pri_n_r drain_n {w0*lhalf/qw}

* Secondary, rf_out to vss
lsec rf_out sec_r {lsec}
rsec sec_r vss {w0*lsec/qw}

* Couplings
ksec_p lsec lpri_p 0.671
ksec_n lsec lpri_n 0.671
khalves lpri_p lpri_n 0.6

* Oxide and substrate
cox_dp drain_p sub_dp {22.5f*lpri/1n}
rsub_dp sub_dp vss {53.6e-6/lpri}
cox_dn drain_n sub_dn {22.5f*lpri/1n}
rsub_dn sub_dn vss {53.6e-6/lpri}
cox_out rf_out sub_out {22.5f*lsec/1n}
rsub_out sub_out vss {53.6e-6/lsec}

* Drain tuning, 0.65 pF differential
xtune_drain drain_p drain_n sky130_fd_pr__cap_mim_m3_1 w=18.1 l=18.1
.ends balun_out
