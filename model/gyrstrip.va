// gyrstrip channel, behavioural model for ngspice through OpenVAF

`include "constants.vams"
`include "disciplines.vams"

module gyrstrip(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;

    // states
    electrical fold;    // input device current over gm1, after the cascode pole
    electrical pre;     // preamplifier output
    electrical sink;    // ln(MC3 current / 1 uA)
    electrical lag;     // ln of the lagged fast sink current over 1 uA
    electrical rate;    // shaper, tau_sh times the rate of sh
    electrical sh;      // shaper output
    electrical noise_sh;  // shaper noise, referred to pre

    // preamplifier
    parameter real gm1 = 6m from (0:inf);
    parameter real a0 = 1000 from (1:inf);
    parameter real tau_fold = 5n from (0:inf);
    parameter real cl = 1p from (0:inf);
    parameter real cin = 3p from [0:inf);
    parameter real cf = 300f from (0:inf);
    parameter real rf = 1.7M from (0:inf);
    parameter real vin0 = 0.8;
    parameter real vcon = 0.95;
    parameter real gfollow = 0.9;
    parameter real pre_low = 0.05;
    parameter real pre_high = 1.15;
    parameter real wrail = 10m from (0:inf);

    // shaper and output follower
    parameter real ksh = 15;
    parameter real tau_sh = 30n from (0:inf);
    parameter real q_sh = 0.5 from (0:inf);
    parameter real gbuf = 0.85;
    parameter real sh_a2 = 0;
    parameter real sh_low = -0.3;
    parameter real sh_high = 0.6;
    parameter real sh_a3 = 0;
    parameter real vout0 = 0.45;

    // compensation
    parameter real itail = 10n from (0:inf);
    parameter real gm_pair = 130n from (0:inf);
    parameter real voff = 0;
    parameter real c1 = 20p from (0:inf);
    parameter real v3 = 0.5;
    parameter real r3 = 30k from [0:inf);
    parameter real n3 = 1.4 from (0:inf);
    parameter real gfast = 20u from [0:inf);
    parameter real ifast_max = 10u from (0:inf);
    parameter real vedge = 0.15;
    parameter real wedge = 5m from (0:inf);
    parameter real fdirect = 0.25 from [0:1];
    parameter real tau_fast = 3.2u from (0:inf);
    parameter real ifast_floor = 5n from (0:inf);
    parameter real kboost = 0.35 from [0:inf);
    parameter real idis = 0 from [0:inf);
    parameter real vdis = 0.095;
    parameter real wdis = 5m from (0:inf);

    // noise
    parameter real sv_white = 1e-18 from [0:inf);
    parameter real kv_flicker = 1e-12 from [0:inf);
    parameter real rf_noise = 1 from [0:inf);
    parameter real sv_shaper = 0 from [0:inf);

    real vt, i3, gw3, vgate, drive, soft, full, limited, ifast, ipair, iboost, idischarge, rail, swing;

    analog begin
        vt = $vt;

        // sink current and the C1 voltage that carries it
        i3 = 1u * limexp(V(sink));
        vgate = v3 + r3 * (i3 - 1u) + n3 * vt * V(sink);
        gw3 = i3 / (n3 * vt);

        // fast path beyond its edge
        drive = vcon - V(pre) - vedge;
        soft = wedge * ln(1 + limexp(drive / wedge));
        full = gfast * soft;
        limited = full / pow(1 + pow(full / ifast_max, 4), 0.25);
        ifast = fdirect * limited + (1 - fdirect) * 1u * limexp(V(lag));

        // slow pair, booster and discharge onto C1
        ipair = itail * tanh(gm_pair * (vcon + voff - V(pre)) / itail);
        iboost = kboost * limited;
        idischarge = idis * 0.5 * (1 + tanh((V(pre) - vcon - vdis) / wdis));

        // input node
        I(in, vss) <+ cin * ddt(V(in, vss));
        I(in, pre) <+ cf * ddt(V(in, pre)) + V(in, pre) / rf;
        I(in, vss) <+ i3 + ifast;

        // folding node, then the preamplifier output between its rails
        rail = wrail * (ln(1 + limexp((V(pre, vss) - pre_high) / wrail)) - ln(1 + limexp((pre_low - V(pre, vss)) / wrail)));
        I(fold) <+ tau_fold * ddt(V(fold)) + V(fold) - (V(in, vss) - vin0);
        I(pre, vss) <+ gm1 * V(fold) + (V(pre, vss) - vcon) * gm1 / a0 + cl * ddt(V(pre, vss)) + 100 * gm1 * rail;

        // C1 integrates the pair current. The 1 pA leak keeps the operating
        // point's matrix regular and moves pre by a few microvolts.
        I(sink) <+ c1 * ddt(vgate) - ipair - iboost + idischarge + 1p * V(sink);

        // The lagged sink copies the rectifier's gate voltage through a
        // low-pass, so its current lags in the log domain, from a floor.
        I(lag) <+ tau_fast * ddt(V(lag)) + V(lag) - ln((limited + ifast_floor) / 1u);

        // shaper band-pass, each line with a unit conductance
        I(sh) <+ tau_sh * ddt(V(sh)) - V(rate);
        I(rate) <+ tau_sh * ddt(V(rate) + ksh * gfollow * (V(pre, vss) + V(noise_sh))) + V(sh) + V(rate) / q_sh;

        // output follower, with the compression of shaper and buffer and
        // the shaper's swing between its rails
        swing = V(sh) - wrail * ln(1 + limexp((V(sh) - sh_high) / wrail)) + wrail * ln(1 + limexp((sh_low - V(sh)) / wrail));
        V(out, vss) <+ vout0 + gbuf * swing * (1 + sh_a2 * swing + sh_a3 * swing * swing);

        // noise
        I(pre, vss) <+ white_noise(gm1 * gm1 * sv_white, "series");
        I(pre, vss) <+ flicker_noise(gm1 * gm1 * kv_flicker, 1, "flicker");
        I(noise_sh) <+ V(noise_sh) + white_noise(sv_shaper, "shaper");
        I(in, pre) <+ white_noise(rf_noise * 4 * `P_K * $temperature / rf, "feedback");
        I(in, vss) <+ white_noise(2 * `P_Q * i3 / pow(1 + gw3 * r3, 2)
                                  + 4 * `P_K * $temperature / max(r3, 1) * pow(gw3 * r3 / (1 + gw3 * r3), 2), "sink");
    end
endmodule
