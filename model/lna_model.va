// Behavioural model of lna_top, fitted to the transistors at one corner

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, out, en, iref, vdd, vss);
    inout rfin, out, en, iref, vdd, vss;
    electrical rfin, out, en, iref, vdd, vss;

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

    // gain: transconductance through two poles (fp, q) and a zero (fz) into rout
    parameter real gm = 0.1;
    parameter real fp = 4e9 from (0:inf);
    parameter real q = 1.5 from (0:inf);
    parameter real fz = 1e9 exclude 0;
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

    real unit_time, low_time, wp, enabled, rising, rate, over, offset, fraction, pulse;

    analog begin
        unit_time = 1 / (2 * `M_PI * f0);
        low_time = 1 / (2 * `M_PI * f_low);
        wp = 2 * `M_PI * fp;

        // input admittance
        V(series_lead) <+ rs_in * I(series_lead) + ls_in * ddt(I(series_lead));
        V(primary) <+ l_in * ddt(I(primary));
        I(primary_loss, vss) <+ V(primary_loss, vss) / rl_in;
        I(lead, cap_loss) <+ c_in * ddt(V(lead, cap_loss));
        I(cap_loss, vss) <+ V(cap_loss, vss) / rc_in;
        I(lead, vss) <+ g_in * V(lead, vss);

        // input noise
        I(vnoise, vss) <+ V(vnoise, vss) + white_noise(sv, "vn");
        I(vnoise_rate, vss) <+ V(vnoise_rate, vss) + white_noise(sv_rate, "vn_rate");
        I(vnoise_low, vss) <+ V(vnoise_low, vss) + low_time * ddt(V(vnoise_low, vss)) + white_noise(sv_low, "vn_low");
        I(inoise_rate, vss) <+ V(inoise_rate, vss) + white_noise(si_rate, "in_rate");
        I(inoise_low, vss) <+ V(inoise_low, vss) + low_time * ddt(V(inoise_low, vss)) + white_noise(si_low, "in_low");
        I(rfin, vss) <+ white_noise(si, "in");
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

        // gain
        I(pole, vss) <+ ddt(V(pole, vss)) / wp - V(pole_rate, vss);
        I(pole_rate, vss) <+ ddt(V(pole_rate, vss)) / wp + V(pole_rate, vss) / q + V(pole, vss) - V(sense, vss);
        I(out, vss) <+ V(out, vss) / rout - vout_dc * fraction / rout
            - gm * fraction * (V(pole, vss) + wp / (2 * `M_PI * fz) * V(pole_rate, vss));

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
