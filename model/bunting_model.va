// bunting-biquad behavioural model

`include "constants.vams"
`include "disciplines.vams"

// The VDTA biquad of the voltage-mode connection with its LP DC path, and the
// replica and comparator of the calibration. Continuous-time only: the logic
// inputs are read through smooth thresholds, because OpenVAF computes cross,
// timer and transition wrongly.
module bunting_model(vin, vcm, hp, bp, lp, ramp, cmp, d0, d1, d2, d3, d4, half,
                     rep_en, pol, step, ramp_rst);
    inout vin, vcm, hp, bp, lp, ramp, cmp;
    input d0, d1, d2, d3, d4, half, rep_en, pol, step, ramp_rst;
    electrical vin, vcm, hp, bp, lp, ramp, cmp;
    electrical d0, d1, d2, d3, d4, half, rep_en, pol, step, ramp_rst;
    electrical lag1, lag2, lag2m;

    // logic levels
    parameter real vdd = 1.8 from (0:inf);
    parameter real logic_width = 0.02 from (0:inf);

    // DAC: output current from the base and the bit cells
    parameter real i_base = 0.5e-6;
    parameter real i_bit0 = 0.02e-6;
    parameter real i_bit1 = 0.04e-6;
    parameter real i_bit2 = 0.08e-6;
    parameter real i_bit3 = 0.16e-6;
    parameter real i_bit4 = 0.32e-6;
    parameter real i_half = 0.01e-6;

    // transconductance against DAC current, gm = g0 + g1 i + g2 i^2
    parameter real gm1_0 = 0;
    parameter real gm1_1 = 4;
    parameter real gm1_2 = 0;
    parameter real gm2_0 = 0;
    parameter real gm2_1 = 4;
    parameter real gm2_2 = 0;
    parameter real gm2m_0 = 0;
    parameter real gm2m_1 = 4;
    parameter real gm2m_2 = 0;

    // excess phase of each output, as a lag of tau
    parameter real tau1 = 0 from [0:inf);
    parameter real tau2 = 0 from [0:inf);
    parameter real tau2m = 0 from [0:inf);

    // large-signal limit: each output saturates at sat times the DAC current
    parameter real sat1 = 1 from (0:inf);
    parameter real sat2 = 1 from (0:inf);

    // stage output conductance, and node capacitance of the core and comparator
    parameter real go_hp = 0;
    parameter real go_bp = 0;
    parameter real go_lp = 0;
    parameter real cp_hp = 0 from [0:inf);
    parameter real cp_bp = 0 from [0:inf);
    parameter real cp_lp = 0 from [0:inf);
    parameter real cp_ramp = 0 from [0:inf);

    // filter passives
    parameter real c1 = 5e-12 from (0:inf);
    parameter real c2 = 6e-12 from (0:inf);
    parameter real c3 = 5e-12 from (0:inf);
    parameter real r1 = 221e3 from (0:inf);
    parameter real r2 = 1.6e6 from (0:inf);

    // replica and comparator
    parameter real crep = 4.68e-12 from (0:inf);
    parameter real ramp_loss_a0 = 0;
    parameter real ramp_loss_a1 = 0;
    parameter real ramp_loss_b0 = 0;
    parameter real ramp_loss_b1 = 0;
    parameter real vs = 0.022 from (0:inf);
    parameter real threshold = 1.257 from (0:inf);
    parameter real ref_err_a = 0;
    parameter real ref_err_b = 0;
    parameter real vos_cmp = 0;
    parameter real cmp_width = 10e-6 from (0:inf);
    parameter real g_reset = 1e-3 from (0:inf);
    parameter real g_leak = 1e-12 from (0:inf);

    real b0, b1, b2, b3, b4, bh, en, sp, sa, sr;
    real i_dac, gm1, gm2, gm2m, lim1, lim2, loss_a, loss_b;
    real v_reset, v_ref, i_rep;

    analog function real level;
        input v, vdd, width;
        real v, vdd, width;
        begin
            level = 0.5 * (1 + tanh((v - vdd / 2) / width));
        end
    endfunction

    analog begin
        // logic inputs
        b0 = level(V(d0), vdd, logic_width);
        b1 = level(V(d1), vdd, logic_width);
        b2 = level(V(d2), vdd, logic_width);
        b3 = level(V(d3), vdd, logic_width);
        b4 = level(V(d4), vdd, logic_width);
        bh = level(V(half), vdd, logic_width);
        en = level(V(rep_en), vdd, logic_width);
        sp = level(V(pol), vdd, logic_width);
        sa = level(V(step), vdd, logic_width);
        sr = level(V(ramp_rst), vdd, logic_width);

        // DAC current and transconductances
        i_dac = i_base + i_bit0 * b0 + i_bit1 * b1 + i_bit2 * b2 + i_bit3 * b3
                 + i_bit4 * b4 + i_half * bh;
        gm1 = gm1_0 + gm1_1 * i_dac + gm1_2 * i_dac * i_dac;
        gm2 = gm2_0 + gm2_1 * i_dac + gm2_2 * i_dac * i_dac;
        gm2m = gm2m_0 + gm2m_1 * i_dac + gm2m_2 * i_dac * i_dac;
        lim1 = sat1 * i_dac;
        lim2 = sat2 * i_dac;

        // input voltages of each output, lagged by its tau
        I(lag1) <+ V(lag1) - V(vcm, hp) + tau1 * ddt(V(lag1));
        I(lag2) <+ V(lag2) - V(bp, vcm) + tau2 * ddt(V(lag2));
        I(lag2m) <+ V(lag2m) - V(bp, vcm) + tau2m * ddt(V(lag2m));

        // stage 1: P (VCM) against N (HP), into Z (BP)
        I(bp) <+ -lim1 * tanh(gm1 * V(lag1) / lim1);

        // stage 2: Z against VCM, X+ into HP and X- out of LP
        I(hp) <+ -lim2 * tanh(gm2 * V(lag2) / lim2);
        I(lp) <+ lim2 * gm2m / gm2 * tanh(gm2 * V(lag2m) / lim2);

        // stage output conductance and node capacitance
        I(hp, vcm) <+ go_hp * V(hp, vcm);
        I(bp, vcm) <+ go_bp * V(bp, vcm);
        I(lp, vcm) <+ go_lp * V(lp, vcm);
        I(hp) <+ cp_hp * ddt(V(hp));
        I(bp) <+ cp_bp * ddt(V(bp));
        I(lp) <+ cp_lp * ddt(V(lp));

        // C1 from VIN, R1 to VCM, C3 at BP, C2 and R2 at LP
        I(hp, vin) <+ c1 * ddt(V(hp, vin));
        I(hp, vcm) <+ V(hp, vcm) / r1;
        I(bp) <+ c3 * ddt(V(bp));
        I(lp) <+ c2 * ddt(V(lp));
        I(lp, vin) <+ V(lp, vin) / r2;

        // replica: stage 1's copy integrates +Vs (A) or -Vs (B) onto Crep
        // and the comparator's input inside the window, less the share that
        // its lag and gate charge cost a trial, which falls as its current
        // rises
        loss_a = ramp_loss_a0 + ramp_loss_a1 * i_dac;
        loss_b = ramp_loss_b0 + ramp_loss_b1 * i_dac;
        i_rep = (1 - loss_a * (1 - sp) - loss_b * sp) * lim1 * tanh(gm1 * vs / lim1);
        I(ramp) <+ (crep + cp_ramp) * ddt(V(ramp));
        I(ramp) <+ -en * sa * (1 - 2 * sp) * i_rep;

        // ramp reset: to VCM - threshold Vs in A, to VCM in B
        v_reset = V(vcm) - threshold * vs * (1 - sp);
        I(ramp) <+ g_reset * sr * (V(ramp) - v_reset);

        // Hold the ramp at VCM at DC through a leak of seconds, because
        // nothing else defines it while the replica is off.
        I(ramp, vcm) <+ g_leak * V(ramp, vcm);

        // comparator: high when the ramp is above the reference, which the
        // sampling switch leaves a little off its tap in each polarity
        v_ref = V(vcm) - threshold * vs * sp + ref_err_a * (1 - sp) + ref_err_b * sp;
        V(cmp) <+ vdd * 0.5 * (1 + tanh((V(ramp) - v_ref - vos_cmp) / cmp_width));
    end
endmodule
