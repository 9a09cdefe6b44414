// nipdrive Volterra model

`include "disciplines.vams"
`include "constants.vams"

// Signal nodes hold deviations from the bias point. The nodes carrier,
// envelope and low_mid to high_lag hold currents or lagged copies, one volt
// standing for one ampere, each set by a unit conductance against its equation.
//
// Each load is a complex value R + jX at the centre of its band, realised as
// (R + X) x + (-2 X) lag(x), where lag is a first-order low-pass with its
// corner at that centre. No derivative of a signal in the loop is taken, so
// the loop stays stable whatever the sign of X.
module nipdrive_model(src, out, gate_p, gate_n, drain_p, drain_n);
    inout src, out, gate_p, gate_n, drain_p, drain_n;
    electrical src, out, gate_p, gate_n, drain_p, drain_n;
    electrical carrier, envelope, low_mid, low, src_lag, carrier_lag, low_lag, high_lag;

    // CS drain current of one half, from make coeffs
    parameter real gm1 = 0.046 from (0:inf);
    parameter real gm2 = 0.0;
    parameter real gm3 = 0.0;
    parameter real gd1 = 0.0;
    parameter real gd2 = 0.0;
    parameter real gmd = 0.0;

    // Band centres
    parameter real f_carrier = 2.42e9 from (0:inf);
    parameter real f_envelope = 20e6 from (0:inf);
    parameter real f_second = 4.84e9 from (0:inf);
    parameter real f_split = 311e6 from (0:inf);

    // Input network, source EMF to gate, drain and output with the CS off
    parameter real h_gate_re = 1.0;
    parameter real h_gate_im = 0.0;
    parameter real h_drain_re = 0.0;
    parameter real h_drain_im = 0.0;
    parameter real h_out_re = 0.0;
    parameter real h_out_im = 0.0;

    // Carrier load, differential drain current to gate, drain and output
    parameter real z_gate_carrier_re = 0.0;
    parameter real z_gate_carrier_im = 0.0;
    parameter real z_drain_carrier_re = 20.0;
    parameter real z_drain_carrier_im = 0.0;
    parameter real z_out_carrier_re = 80.0;
    parameter real z_out_carrier_im = 0.0;

    // Common-mode load, a branch below f_split for the envelope and one above for 2f0
    parameter real z_gate_low_re = 0.0;
    parameter real z_gate_low_im = 0.0;
    parameter real z_gate_high_re = 0.0;
    parameter real z_gate_high_im = 0.0;
    parameter real z_drain_low_re = 15.0;
    parameter real z_drain_low_im = 0.0;
    parameter real z_drain_high_re = 20.0;
    parameter real z_drain_high_im = 0.0;

    real tau_carrier, tau_envelope, tau_second, tau_split;
    real vgs_p, vgs_n, vds_p, vds_n, i_p, i_n, high;
    real drive_gate, drive_drain, drive_out, carrier_gate, carrier_drain, carrier_out;
    real common_gate, common_drain;

    analog begin
        tau_carrier = 1.0 / (`M_TWO_PI * f_carrier);
        tau_envelope = 1.0 / (`M_TWO_PI * f_envelope);
        tau_second = 1.0 / (`M_TWO_PI * f_second);
        tau_split = 1.0 / (`M_TWO_PI * f_split);

        vgs_p = V(gate_p);
        vgs_n = V(gate_n);
        vds_p = V(drain_p);
        vds_n = V(drain_n);

        // Drain current of each CS half
        i_p = gm1*vgs_p + gm2*vgs_p*vgs_p + gm3*vgs_p*vgs_p*vgs_p + gd1*vds_p + gd2*vds_p*vds_p + gmd*vgs_p*vds_p;
        i_n = gm1*vgs_n + gm2*vgs_n*vgs_n + gm3*vgs_n*vgs_n*vgs_n + gd1*vds_n + gd2*vds_n*vds_n + gmd*vgs_n*vds_n;

        // Differential and common-mode current that the CS pair draws from the network
        I(carrier) <+ V(carrier) + (i_p - i_n) / 2;
        I(envelope) <+ V(envelope) + (i_p + i_n) / 2;

        // Split the common mode into envelope and 2f0 bands
        I(low_mid) <+ V(low_mid) - V(envelope) + tau_split * ddt(V(low_mid));
        I(low) <+ V(low) - V(low_mid) + tau_split * ddt(V(low));
        high = V(envelope) - V(low);

        // Lag each input at its band centre
        I(src_lag) <+ V(src_lag) - V(src) + tau_carrier * ddt(V(src_lag));
        I(carrier_lag) <+ V(carrier_lag) - V(carrier) + tau_carrier * ddt(V(carrier_lag));
        I(low_lag) <+ V(low_lag) - V(low) + tau_envelope * ddt(V(low_lag));
        I(high_lag) <+ V(high_lag) - high + tau_second * ddt(V(high_lag));

        // Loads in each band
        drive_gate = (h_gate_re + h_gate_im) * V(src) - 2 * h_gate_im * V(src_lag);
        drive_drain = (h_drain_re + h_drain_im) * V(src) - 2 * h_drain_im * V(src_lag);
        drive_out = (h_out_re + h_out_im) * V(src) - 2 * h_out_im * V(src_lag);
        carrier_gate = (z_gate_carrier_re + z_gate_carrier_im) * V(carrier) - 2 * z_gate_carrier_im * V(carrier_lag);
        carrier_drain = (z_drain_carrier_re + z_drain_carrier_im) * V(carrier) - 2 * z_drain_carrier_im * V(carrier_lag);
        carrier_out = (z_out_carrier_re + z_out_carrier_im) * V(carrier) - 2 * z_out_carrier_im * V(carrier_lag);
        common_gate = (z_gate_low_re + z_gate_low_im) * V(low) - 2 * z_gate_low_im * V(low_lag)
                      + (z_gate_high_re + z_gate_high_im) * high - 2 * z_gate_high_im * V(high_lag);
        common_drain = (z_drain_low_re + z_drain_low_im) * V(low) - 2 * z_drain_low_im * V(low_lag)
                       + (z_drain_high_re + z_drain_high_im) * high - 2 * z_drain_high_im * V(high_lag);

        // Gate and drain voltages, differential drive and carrier, common envelope and 2f0
        I(gate_p) <+ V(gate_p) - (drive_gate + carrier_gate + common_gate);
        I(gate_n) <+ V(gate_n) - (-drive_gate - carrier_gate + common_gate);
        I(drain_p) <+ V(drain_p) - (drive_drain + carrier_drain + common_drain);
        I(drain_n) <+ V(drain_n) - (-drive_drain - carrier_drain + common_drain);

        // Output voltage across the 50 ohm load
        I(out) <+ V(out) - (drive_out + carrier_out);
    end
endmodule
