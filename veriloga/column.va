// One column of the imager: a selected pixel read through the current conveyor
//
// The pixel current comes from Vpix by the exact transfer of the pixel's
// readout: M2 with its gate at Vpix and M3, its gate at SELB, in series,
// both in triode with their quadratic terms and their common node A solved
// by the simulator.  X is the column line: the standing current flows into
// it, and MF carries all that enters X out to Z.  The op-amp holds X at
// VREF as an integrator gm_pair / cc with its finite gain a0 and the
// Miller stage's feed-forward gm_pair / gm_drive, so the loop gives the
// input resistance r_col at DC and, with the capacitance on X, the pole
// at X and the overshoot of a step.  The supply carries the quiescent
// current.  pixel-sizer veriloga writes the parameters of the committed
// design at tt into veriloga/column_tt.spice.

`include "disciplines.vams"

module column(vdd, gnd, vpix, selb, vref, x, z);
    inout vdd, gnd, x, z;
    input vpix, selb, vref;
    electrical vdd, gnd, vpix, selb, vref, x, z;
    electrical a, w;

    // pixel: threshold magnitude (V), M2's mu0 Cox W / L (A/V^2), mobility degradation (1/V), M3's beta (A/V^2)
    parameter real vtp = 1.0 from (0:inf);
    parameter real kp2 = 1e-7 from (0:inf);
    parameter real theta = 0.0 from [0:inf);
    parameter real beta3 = 1e-6 from (0:inf);
    // conveyor: standing current (A) and its conductance at X (S), MF's current at the operating point (A)
    parameter real i_std = 0.7e-6 from [0:inf);
    parameter real g_std = 0.0 from [0:inf);
    parameter real i_f0 = 1e-6 from [0:inf);
    // MF's gate transconductance and source conductance (S), the input pair's and the drive's gm (S)
    parameter real gm_f = 1e-5 from (0:inf);
    parameter real g_source = 1e-5 from (0:inf);
    parameter real gm_pair = 1e-6 from (0:inf);
    parameter real gm_drive = 1e-6 from (0:inf);
    // op-amp's DC gain, Miller capacitance (F) and the supply current other than the standing current (A)
    parameter real a0 = 1e4 from (0:inf);
    parameter real cc = 1e-12 from (0:inf);
    parameter real i_supply = 2.6e-6 from [0:inf);
    // conductance that keeps node A defined when M3 is off (S)
    parameter real g_min = 1e-12 from (0:inf);

    real ov2, ov3, beta2, gate;

    // triode current over beta at overdrive ov and source-drain voltage vsd, held at ov^2/2 beyond ov
    analog function real triode;
        input ov, vsd;
        real ov, vsd;
        begin
            if (ov <= 0.0)
                triode = 0.0;
            else if (vsd >= ov)
                triode = ov * ov / 2.0;
            else
                triode = ov * vsd - vsd * vsd / 2.0;
        end
    endfunction

    analog begin
        // the pixel's readout, M2 from VDD to A and M3 from A to the column line
        ov2 = V(vdd, vpix) - vtp;
        ov3 = V(a, selb) - vtp;
        beta2 = kp2 / (1.0 + theta * max(ov2, 0.0));
        I(vdd, a) <+ beta2 * triode(ov2, V(vdd, a)) + g_min * V(vdd, a);
        I(a, x) <+ beta3 * triode(ov3, V(a, x));

        // the standing current into X
        I(vdd, x) <+ i_std + g_std * V(vref, x);

        // the op-amp as a leaky integrator on node w, and MF's gate drive with the Miller feed-forward
        I(w) <+ cc * ddt(V(w)) + gm_pair * V(x, vref) + gm_pair / a0 * V(w);
        gate = V(w) + gm_pair / gm_drive * V(x, vref);
        I(x, z) <+ i_f0 + g_source * V(x, vref) - gm_f * gate;

        // the rest of the quiescent current
        I(vdd, gnd) <+ i_supply;
    end
endmodule
