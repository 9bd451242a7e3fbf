// Behavioural model of lna_top, fitted to the transistors at one corner

`include "constants.vams"
`include "disciplines.vams"

`define BY_SETTING(full, step1, step2, step3) \
    (w_full * (full) + w_step1 * (step1) + w_step2 * (step2) + w_step3 * (step3))

module lna_model(rfin, out, en, iref, gs1, gs0, vdd, vss);
    inout rfin, out, en, iref, gs1, gs0, vdd, vss;
    electrical rfin, out, en, iref, gs1, gs0, vdd, vss;

    electrical lead, primary_loss, cap_loss, sense, pole, pole_rate;
    electrical vnoise, vnoise_rate, vnoise_low, inoise_rate, inoise_low;
    electrical state, awake, onset, onset_delayed;
    branch (rfin, lead) series_lead;
    branch (lead, primary_loss) primary;

    // input: series lead, then the primary, the capacitance and the conductance in parallel
    parameter real rs_in = 10 from [0:inf);
    parameter real ls_in = 0.3e-9 from (0:inf);
    parameter real l_in = 1e-9 from (0:inf);
    parameter real rl_in = 1 from (0:inf);
    parameter real c_in = 1e-12 from (0:inf);
    parameter real rc_in = 5 from (0:inf);
    parameter real g_in = 5e-3;

    // gain: transconductance through two poles (fp, q) and two zeros into rout;
    // the numerator is 1 + s / (2 pi fz) + s^2 / ((2 pi)^2 fz2 |fz2|), each
    // term with the sign of its frequency, and a very large fz2 leaves it first-order
    parameter real gm = 0.1;
    parameter real fp = 4e9 from (0:inf);
    parameter real q = 1.5 from (0:inf);
    parameter real fz = 1e9 exclude 0;
    parameter real fz2 = 1e15 exclude 0;
    parameter real rout = 50 from (0:inf);
    parameter real vout_dc = 0.33;

    // input noise: white, rising as (f / f0)^2 and falling past f_low, in V^2/Hz and A^2/Hz
    parameter real f0 = 5e9 from (0:inf);
    parameter real f_low = 1e9 from (0:inf);
    parameter real sv = 0 from [0:inf);
    parameter real sv_rate = 0 from [0:inf);
    parameter real sv_low = 0 from [0:inf);
    parameter real si = 0 from [0:inf);
    parameter real si_rate = 0 from [0:inf);
    parameter real si_low = 0 from [0:inf);

    // enable: two time constants past a threshold, then the supply currents
    parameter real ven_th = 0.6;
    parameter real ven_width = 0.03 from (0:inf);
    parameter real tau_wake = 5e-9 from (0:inf);
    parameter real tau_settle = 5e-9 from (0:inf);
    parameter real threshold = 0.3 from [0:1);
    parameter real tau_sleep = 1e-9 from (0:inf);
    parameter real idd_on = 4.6e-3 from [0:inf);
    parameter real idd_pd = 10e-9 from [0:inf);
    parameter real gref_on = 77e-6 from [0:inf);
    parameter real gref_pd = 1e-12 from [0:inf);
    parameter real iboost = 3e-3 from [0:inf);
    parameter real t_boost = 14e-9 from (0:inf);
    parameter real tau_onset = 0.1e-9 from (0:inf);

    // gain setting: gs1 and gs0 through a threshold, and the input, gain and noise
    // of the three steps (01, 10, 11); the figures above are those of the full setting
    parameter real vgs_th = 0.6;
    parameter real vgs_width = 0.03 from (0:inf);
    parameter real rs_in_step1 = rs_in from [0:inf), rs_in_step2 = rs_in from [0:inf), rs_in_step3 = rs_in from [0:inf);
    parameter real ls_in_step1 = ls_in from (0:inf), ls_in_step2 = ls_in from (0:inf), ls_in_step3 = ls_in from (0:inf);
    parameter real l_in_step1 = l_in from (0:inf), l_in_step2 = l_in from (0:inf), l_in_step3 = l_in from (0:inf);
    parameter real rl_in_step1 = rl_in from (0:inf), rl_in_step2 = rl_in from (0:inf), rl_in_step3 = rl_in from (0:inf);
    parameter real c_in_step1 = c_in from (0:inf), c_in_step2 = c_in from (0:inf), c_in_step3 = c_in from (0:inf);
    parameter real rc_in_step1 = rc_in from (0:inf), rc_in_step2 = rc_in from (0:inf), rc_in_step3 = rc_in from (0:inf);
    parameter real g_in_step1 = g_in, g_in_step2 = g_in, g_in_step3 = g_in;
    parameter real gm_step1 = gm, gm_step2 = gm, gm_step3 = gm;
    parameter real fp_step1 = fp from (0:inf), fp_step2 = fp from (0:inf), fp_step3 = fp from (0:inf);
    parameter real q_step1 = q from (0:inf), q_step2 = q from (0:inf), q_step3 = q from (0:inf);
    parameter real fz_step1 = fz exclude 0, fz_step2 = fz exclude 0, fz_step3 = fz exclude 0;
    parameter real fz2_step1 = fz2 exclude 0, fz2_step2 = fz2 exclude 0, fz2_step3 = fz2 exclude 0;
    parameter real f_low_step1 = f_low from (0:inf), f_low_step2 = f_low from (0:inf), f_low_step3 = f_low from (0:inf);
    parameter real sv_step1 = sv from [0:inf), sv_step2 = sv from [0:inf), sv_step3 = sv from [0:inf);
    parameter real sv_rate_step1 = sv_rate from [0:inf), sv_rate_step2 = sv_rate from [0:inf), sv_rate_step3 = sv_rate from [0:inf);
    parameter real sv_low_step1 = sv_low from [0:inf), sv_low_step2 = sv_low from [0:inf), sv_low_step3 = sv_low from [0:inf);
    parameter real si_step1 = si from [0:inf), si_step2 = si from [0:inf), si_step3 = si from [0:inf);
    parameter real si_rate_step1 = si_rate from [0:inf), si_rate_step2 = si_rate from [0:inf), si_rate_step3 = si_rate from [0:inf);
    parameter real si_low_step1 = si_low from [0:inf), si_low_step2 = si_low from [0:inf), si_low_step3 = si_low from [0:inf);

    real high1, high0, w_full, w_step1, w_step2, w_step3;
    real lead_r, lead_l, primary_l, primary_r, shunt_c, shunt_cr, shunt_g;
    real transconductance, pole_f, pole_q, zero_time, zero_time2;
    real corner_f, v_white, v_rate, v_low, i_white, i_rate, i_low;
    real unit_time, low_time, wp, enabled, rising, rate, over, offset, fraction, pulse;

    analog begin
        // gain setting: at CMOS levels one weight is 1 and each element takes the
        // value fitted in that setting. The zeros are blended as the coefficients
        // of the numerator, which stay finite if fz or fz2 changes sign from one
        // setting to the next.
        high1 = 0.5 * (1 + tanh((V(gs1, vss) - vgs_th) / vgs_width));
        high0 = 0.5 * (1 + tanh((V(gs0, vss) - vgs_th) / vgs_width));
        w_full = (1 - high1) * (1 - high0);
        w_step1 = (1 - high1) * high0;
        w_step2 = high1 * (1 - high0);
        w_step3 = high1 * high0;

        lead_r = `BY_SETTING(rs_in, rs_in_step1, rs_in_step2, rs_in_step3);
        lead_l = `BY_SETTING(ls_in, ls_in_step1, ls_in_step2, ls_in_step3);
        primary_l = `BY_SETTING(l_in, l_in_step1, l_in_step2, l_in_step3);
        primary_r = `BY_SETTING(rl_in, rl_in_step1, rl_in_step2, rl_in_step3);
        shunt_c = `BY_SETTING(c_in, c_in_step1, c_in_step2, c_in_step3);
        shunt_cr = `BY_SETTING(rc_in, rc_in_step1, rc_in_step2, rc_in_step3);
        shunt_g = `BY_SETTING(g_in, g_in_step1, g_in_step2, g_in_step3);
        transconductance = `BY_SETTING(gm, gm_step1, gm_step2, gm_step3);
        pole_f = `BY_SETTING(fp, fp_step1, fp_step2, fp_step3);
        pole_q = `BY_SETTING(q, q_step1, q_step2, q_step3);
        zero_time = `BY_SETTING(1 / fz, 1 / fz_step1, 1 / fz_step2, 1 / fz_step3) / (2 * `M_PI);
        zero_time2 = `BY_SETTING(1 / (fz2 * abs(fz2)), 1 / (fz2_step1 * abs(fz2_step1)),
            1 / (fz2_step2 * abs(fz2_step2)), 1 / (fz2_step3 * abs(fz2_step3))) / (4 * `M_PI * `M_PI);
        corner_f = `BY_SETTING(f_low, f_low_step1, f_low_step2, f_low_step3);
        v_white = `BY_SETTING(sv, sv_step1, sv_step2, sv_step3);
        v_rate = `BY_SETTING(sv_rate, sv_rate_step1, sv_rate_step2, sv_rate_step3);
        v_low = `BY_SETTING(sv_low, sv_low_step1, sv_low_step2, sv_low_step3);
        i_white = `BY_SETTING(si, si_step1, si_step2, si_step3);
        i_rate = `BY_SETTING(si_rate, si_rate_step1, si_rate_step2, si_rate_step3);
        i_low = `BY_SETTING(si_low, si_low_step1, si_low_step2, si_low_step3);

        unit_time = 1 / (2 * `M_PI * f0);
        low_time = 1 / (2 * `M_PI * corner_f);
        wp = 2 * `M_PI * pole_f;

        // input admittance
        V(series_lead) <+ lead_r * I(series_lead) + lead_l * ddt(I(series_lead));
        V(primary) <+ primary_l * ddt(I(primary));
        I(primary_loss, vss) <+ V(primary_loss, vss) / primary_r;
        I(lead, cap_loss) <+ shunt_c * ddt(V(lead, cap_loss));
        I(cap_loss, vss) <+ V(cap_loss, vss) / shunt_cr;
        I(lead, vss) <+ shunt_g * V(lead, vss);

        // input noise
        I(vnoise, vss) <+ V(vnoise, vss) + white_noise(v_white, "vn");
        I(vnoise_rate, vss) <+ V(vnoise_rate, vss) + white_noise(v_rate, "vn_rate");
        I(vnoise_low, vss) <+ V(vnoise_low, vss) + low_time * ddt(V(vnoise_low, vss)) + white_noise(v_low, "vn_low");
        I(inoise_rate, vss) <+ V(inoise_rate, vss) + white_noise(i_rate, "in_rate");
        I(inoise_low, vss) <+ V(inoise_low, vss) + low_time * ddt(V(inoise_low, vss)) + white_noise(i_low, "in_low");
        I(rfin, vss) <+ white_noise(i_white, "in");
        I(rfin, vss) <+ unit_time * ddt(V(inoise_rate, vss)) + V(inoise_low, vss);
        I(sense, vss) <+ V(sense, vss) - V(rfin, vss) - V(vnoise, vss) - unit_time * ddt(V(vnoise_rate, vss)) - V(vnoise_low, vss);

        // enable state
        enabled = 0.5 * (1 + tanh((V(en, vss) - ven_th) / ven_width));
        rising = 0.5 * (1 + tanh((enabled - V(state, vss)) / 0.01));
        rate = (1 - rising) / tau_sleep + rising / tau_wake;
        I(state, vss) <+ unit_time * (ddt(V(state, vss)) + rate * (V(state, vss) - enabled));
        rising = 0.5 * (1 + tanh((V(state, vss) - V(awake, vss)) / 0.01));
        rate = (1 - rising) / tau_sleep + rising / tau_settle;
        I(awake, vss) <+ unit_time * (ddt(V(awake, vss)) + rate * (V(awake, vss) - V(state, vss)));
        // a smooth threshold that is exactly 0 asleep and 1 awake
        over = V(awake, vss) - threshold;
        offset = sqrt(threshold * threshold + 1e-4) - threshold;
        fraction = (over + sqrt(over * over + 1e-4) - offset)
            / (1 - threshold + sqrt((1 - threshold) * (1 - threshold) + 1e-4) - offset);

        // gain: pole = sense / (1 + s / (q wp) + (s / wp)^2) and pole_rate = (s / wp) pole,
        // so s pole = wp pole_rate and s^2 pole = wp^2 (sense - pole - pole_rate / q)
        I(pole, vss) <+ ddt(V(pole, vss)) / wp - V(pole_rate, vss);
        I(pole_rate, vss) <+ ddt(V(pole_rate, vss)) / wp + V(pole_rate, vss) / pole_q + V(pole, vss) - V(sense, vss);
        I(out, vss) <+ V(out, vss) / rout - vout_dc * fraction / rout
            - transconductance * fraction * (V(pole, vss) + wp * zero_time * V(pole_rate, vss)
                + wp * wp * zero_time2 * (V(sense, vss) - V(pole, vss) - V(pole_rate, vss) / pole_q));

        // supply, reference and the boost pulse after each rising edge
        I(onset, vss) <+ unit_time * (ddt(V(onset, vss)) + (V(onset, vss) - enabled) / tau_onset);
        rising = 0.5 * (1 + tanh((V(onset, vss) - V(onset_delayed, vss)) / 0.01));
        rate = (1 - rising) / tau_onset + rising * ln(2) / t_boost;
        I(onset_delayed, vss) <+ unit_time * (ddt(V(onset_delayed, vss)) + rate * (V(onset_delayed, vss) - V(onset, vss)));
        pulse = V(onset, vss) * 0.5 * (1 - tanh((V(onset_delayed, vss) - 0.5) / 0.02));
        I(vdd, vss) <+ idd_pd + (idd_on - idd_pd) * fraction + iboost * pulse;
        I(iref, vss) <+ V(iref, vss) * (gref_pd + (gref_on - gref_pd) * fraction);
    end
endmodule
