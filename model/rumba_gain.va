// -----------------------------------------------------------------------------
// rumba_gain.va   Rumba-Gain PGA behavioural model
// -----------------------------------------------------------------------------
// Continuous time throughout: the enable and code pins act through smooth
// thresholds and first-order lags, never through events, because OpenVAF
// compiles cross, timer, transition, idtmod and absdelay but ngspice then runs
// them wrongly. Parameters come from rumba/model.py, fitted at one corner.

`include "constants.vams"
`include "disciplines.vams"

module rumba_gain(inp, inn, outp, outn, vocm, en, g0, g1, g2, g3, g4, g5, g6, g7, g8, vdd, vss);

inout inp, inn, outp, outn, vocm, en, g0, g1, g2, g3, g4, g5, g6, g7, g8, vdd, vss;
electrical inp, inn, outp, outn, vocm, en, g0, g1, g2, g3, g4, g5, g6, g7, g8, vdd, vss;

// loop states, wake-up lags, common-mode trackers and noise sources
electrical integ, pair, rate;
electrical sig1, sig2, cm1, cm2;
electrical noise_in, noise_sum;

// =============================================================================
// Parameters
// =============================================================================

// gain arms, conductance over 1/Rf (arm0 is R0, always on)
parameter real arm0 = 1.0       from (0:inf);
parameter real arm1 = 0.2589    from [0:inf);
parameter real arm2 = 0.3259    from [0:inf);
parameter real arm3 = 0.4103    from [0:inf);
parameter real arm4 = 0.5166    from [0:inf);
parameter real arm5 = 0.6504    from [0:inf);
parameter real arm6 = 0.8188    from [0:inf);
parameter real arm7 = 1.0308    from [0:inf);
parameter real arm8 = 1.2977    from [0:inf);
parameter real arm9 = 1.6337    from [0:inf);

// loop gain: integrator and pole pair at the 0 dB code, pair log slope
// against gin - 1
parameter real fu     = 57e6    from (0:inf);
parameter real ydiv   = 450     from (0:inf);
parameter real fp     = 193e6   from (0:inf);
parameter real kp     = 0.0;
parameter real qp     = 0.63    from (0:inf);

// third-order terms: input side (buffer, input arms) and amplifier output
parameter real b3     = 0.0;
parameter real c3     = 0.0;

// input noise (V^2/Hz) and summing-node noise referred to the output (V^2/Hz),
// white and flicker at 1 Hz
parameter real in_white  = 1e-16 from [0:inf);
parameter real in_flick  = 0.0   from [0:inf);
parameter real sum_white = 0.0   from [0:inf);
parameter real sum_flick = 0.0   from [0:inf);

// wake-up lags, signal and common mode
parameter real tau_sig = 16e-9  from (0:inf);
parameter real tau_cm  = 20e-9  from (0:inf);

// floating outputs while off: leakage to each rail
parameter real gleak_vdd = 1e-12 from [0:inf);
parameter real gleak_vss = 1e-12 from [0:inf);

// supply current when active, output resistance, logic transition width,
// common-mode tracking time while off
parameter real idd       = 7e-3   from [0:inf);
parameter real rout      = 1.0    from (0:inf);
parameter real vsmooth   = 0.05   from (0:inf);
parameter real tau_track = 1e-9   from (0:inf);

// =============================================================================
// Behaviour
// =============================================================================

real vhalf, on, gin, wu, wp, vin, vin_shaped, drive, vod, vcm_out, track;

analog function real level;
    input v, threshold, width;
    real v, threshold, width;
    level = 0.5 * (1.0 + tanh((v - threshold) / width));
endfunction

analog begin
    vhalf = 0.5 * V(vdd, vss);
    on    = level(V(en, vss), vhalf, vsmooth);

    // any code pattern: the sum of the arms that are on
    gin = arm0
        + arm1 * level(V(g0, vss), vhalf, vsmooth)
        + arm2 * level(V(g1, vss), vhalf, vsmooth)
        + arm3 * level(V(g2, vss), vhalf, vsmooth)
        + arm4 * level(V(g3, vss), vhalf, vsmooth)
        + arm5 * level(V(g4, vss), vhalf, vsmooth)
        + arm6 * level(V(g5, vss), vhalf, vsmooth)
        + arm7 * level(V(g6, vss), vhalf, vsmooth)
        + arm8 * level(V(g7, vss), vhalf, vsmooth)
        + arm9 * level(V(g8, vss), vhalf, vsmooth);

    // loop corners at this code
    wu = `M_TWO_PI * fu * (ydiv + 2.0) / (ydiv + 1.0 + gin);
    wp = `M_TWO_PI * fp * exp(kp * (gin - 1.0));

    // wake-up lags, signal and common mode
    I(sig1) <+ tau_sig * ddt(V(sig1)) + V(sig1) - on;
    I(sig2) <+ tau_sig * ddt(V(sig2)) + V(sig2) - V(sig1);

    // The common-mode lags follow the floating outputs while off, so the
    // outputs start from their own level at wake-up.
    vcm_out = 0.5 * (V(outp, vss) + V(outn, vss));
    track   = (1.0 - on) * tau_cm / tau_track;
    I(cm1) <+ tau_cm * ddt(V(cm1)) + on * (V(cm1) - V(vocm, vss)) + track * (V(cm1) - vcm_out);
    I(cm2) <+ tau_cm * ddt(V(cm2)) + on * (V(cm2) - V(cm1)) + track * (V(cm2) - vcm_out);

    // noise voltages on 1 ohm
    I(noise_in)  <+ V(noise_in);
    I(noise_in)  <+ white_noise(in_white, "input") + flicker_noise(in_flick, 1.0, "input_flicker");
    I(noise_sum) <+ V(noise_sum);
    I(noise_sum) <+ white_noise(sum_white, "summing") + flicker_noise(sum_flick, 1.0, "summing_flicker");

    // input side, with its third-order term
    vin        = V(inp, inn) + V(noise_in);
    vin_shaped = V(sig2) * (vin - b3 * vin * vin * vin);
    drive      = gin * vin_shaped;

    // loop: integrator, then the pole pair; the output third-order term
    // sits inside the loop, so 1 + T suppresses it
    vod = V(pair) - c3 * V(pair) * V(pair) * V(pair);
    I(integ) <+ ddt(V(integ)) / wu - (drive - vod + V(noise_sum));
    I(pair)  <+ ddt(V(pair)) / wp - V(rate);
    I(rate)  <+ ddt(V(rate)) / wp + V(rate) / qp + V(pair) - V(integ);

    // outputs driven about the common mode while on, leaking to the rails while off
    I(outp, vss) <+ on * (V(outp, vss) - V(cm2) - 0.5 * vod) / rout;
    I(outn, vss) <+ on * (V(outn, vss) - V(cm2) + 0.5 * vod) / rout;
    I(outp, vdd) <+ gleak_vdd * V(outp, vdd);
    I(outp, vss) <+ gleak_vss * V(outp, vss);
    I(outn, vdd) <+ gleak_vdd * V(outn, vdd);
    I(outn, vss) <+ gleak_vss * V(outn, vss);

    I(vdd, vss) <+ idd * on;
end

endmodule
