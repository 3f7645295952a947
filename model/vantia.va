// vantia front end

`include "constants.vams"
`include "disciplines.vams"

module vantia(in, outp, outn, ibias, trim0, trim1, trim2, trim3, trim4, vdd, vss);
inout in, outp, outn, ibias, trim0, trim1, trim2, trim3, trim4, vdd, vss;
electrical in, outp, outn, ibias, trim0, trim1, trim2, trim3, trim4, vdd, vss;
electrical sig_out, sig_gp, sig_rf, sig_load, ref_in, ref_out, ref_gp, ref_rf, ref_load;
electrical post, post_slope, post_bend, difference_slope, difference_bend;

// Signal TIA: input node, feedback RF (two halves, body capacitance cm at
// the middle) || CF, inverter with the AC-coupled PMOS, and its load, co
// with cx through gx to ground for the post-amplifier's degenerated input
parameter real sig_gin = 1e-6 from [0:inf);
parameter real sig_cin = 1e-13 from [0:inf);
parameter real sig_gf = 1e-5 from (0:inf);
parameter real sig_cf = 4e-14 from [0:inf);
parameter real sig_cm = 6e-14 from [0:inf);
parameter real sig_cc = 1e-12 from [0:inf);
parameter real sig_grb = 4e-6 from (0:inf);
parameter real sig_cgp = 1e-13 from [0:inf);
parameter real sig_cgd = 1e-14 from [0:inf);
parameter real sig_gmn = 1e-3 from [0:inf);
parameter real sig_gmp = 1e-3 from [0:inf);
parameter real sig_go = 1e-4 from (0:inf);
parameter real sig_co = 4e-13 from [0:inf);
parameter real sig_cx = 1e-13 from [0:inf);
parameter real sig_gx = 1e-5 from (0:inf);
parameter real sig_vin = 0.65;
parameter real sig_vout = 0.78;

// Dummy TIA, its 1 pF MIM inside ref_cin
parameter real ref_gin = 1e-6 from [0:inf);
parameter real ref_cin = 1.1e-12 from [0:inf);
parameter real ref_gf = 1e-5 from (0:inf);
parameter real ref_cf = 4e-14 from [0:inf);
parameter real ref_cm = 6e-14 from [0:inf);
parameter real ref_cc = 1e-12 from [0:inf);
parameter real ref_grb = 4e-6 from (0:inf);
parameter real ref_cgp = 1e-13 from [0:inf);
parameter real ref_cgd = 1e-14 from [0:inf);
parameter real ref_gmn = 1e-3 from [0:inf);
parameter real ref_gmp = 1e-3 from [0:inf);
parameter real ref_go = 1e-4 from (0:inf);
parameter real ref_co = 4e-13 from [0:inf);
parameter real ref_cx = 1e-13 from [0:inf);
parameter real ref_gx = 1e-5 from (0:inf);
parameter real ref_vin = 0.65;
parameter real ref_vout = 0.78;

// Inverter limits, shared by both TIAs: the NMOS's curvature (its current
// moves by gmn dv (1 + dv / (2 tia_curve)) until it turns off), the most
// that the inverter's current can move from its operating point, and the
// output levels at which it clips, with the clamp's conductance and knee
parameter real tia_curve = 1 from (0:inf);
parameter real tia_idrive = 7e-5 from (0:inf);
parameter real tia_vlow = 0.0;
parameter real tia_vhigh = 1.8;
parameter real clamp_g = 1e-2 from (0:inf);
parameter real clamp_knee = 5e-3 from (0:inf);

// Post-amplifier: differential transconductance into the loads,
// gm (ref_out - sig_out) (1 + z1 s + z2 s^2 + z3 s^3) / (1 + p1 s + p2 s^2 + p3 s^3),
// the coupling of the dummy's output through the pair included; each
// output's load resistor and own capacitance; each load's current in the
// dark and the one that carries the whole current when the pair is fully
// steered, and the sharpness of that steering. The poles are positive
// because the denominator is stable only then (the fit also checks
// p1 p2 > p3). post_isteer must not exceed twice post_iq, or the steered
// side's current would turn negative, and a sharpness below 1 would bend
// the steering without limit at zero.
parameter real post_gm = 7e-4 from (0:inf);
parameter real post_z1 = 0;
parameter real post_z2 = 0;
parameter real post_z3 = 0;
parameter real post_p1 = 1e-9 from (0:inf);
parameter real post_p2 = 1e-19 from (0:inf);
parameter real post_p3 = 1e-29 from (0:inf);
parameter real post_rl = 2.8e3 from (0:inf);
parameter real post_cout = 3.7e-13 from [0:inf);
parameter real post_iq = 1e-4 from (0:inf);
parameter real post_isteer = 1.8e-4 from (0:inf);
parameter real post_sharpness = 6 from [1:inf);

// Output offset at code 16, trim DAC step into the dummy input
parameter real offset = 0;
parameter real lsb = 4.6e-9;

// Input noise current: white (A^2/Hz), 1/f (A^2) and the inverter's voltage noise (V^2/Hz)
parameter real noise_white = 0 from [0:inf);
parameter real noise_flicker = 0 from [0:inf);
parameter real noise_voltage = 0 from [0:inf);

// Supply current besides the loads' and the bias pin's, and the bias
// pin's conductance at its operating point
parameter real idd = 2e-4 from [0:inf);
parameter real gbias = 1.5e-5 from (0:inf);

// ln(1 + e^x), written so that exp never overflows
analog function real softplus;
    input x;
    real x;
    begin
        softplus = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
    end
endfunction

// Current that holds a node between low and high, zero inside and rising
// with conductance g past a knee of width knee at either level
analog function real clamp;
    input v, low, high, g, knee;
    real v, low, high, g, knee;
    begin
        clamp = g * knee * (softplus((v - high) / knee) - softplus((low - v) / knee));
    end
endfunction

real code, vsupply, knee, level, slope, overdrive, drive, difference, steer, total;

analog begin
    // trim pins read as fractions of the supply, b4 the MSB
    // The floor keeps the first Newton step, with the supply still at 0 V,
    // from dividing by zero.
    vsupply = max(V(vdd, vss), 0.1);
    code = (V(trim0, vss) + 2 * V(trim1, vss) + 4 * V(trim2, vss)
        + 8 * V(trim3, vss) + 16 * V(trim4, vss)) / vsupply;

    // signal TIA
    I(in, vss) <+ sig_gin * (V(in, vss) - sig_vin) + ddt(sig_cin * V(in, vss));
    I(in, sig_rf) <+ 2 * sig_gf * (V(in, vss) - sig_vin - V(sig_rf, vss) + (sig_vin + sig_vout) / 2);
    I(sig_rf, sig_out) <+ 2 * sig_gf * (V(sig_rf, vss) - (sig_vin + sig_vout) / 2 - V(sig_out, vss) + sig_vout);
    I(sig_rf, vss) <+ ddt(sig_cm * V(sig_rf, vss));
    I(in, sig_out) <+ ddt(sig_cf * V(in, sig_out));
    I(in, sig_gp) <+ ddt(sig_cc * V(in, sig_gp));
    I(sig_gp, vss) <+ sig_grb * V(sig_gp, vss) + ddt(sig_cgp * V(sig_gp, vss));
    I(sig_gp, sig_out) <+ ddt(sig_cgd * V(sig_gp, sig_out));

    // NMOS curvature, its slope at the operating point held to gmn
    knee = tia_curve / 8;
    level = knee * softplus(tia_curve / knee);
    slope = level / (1 + exp(-tia_curve / knee)) / tia_curve;

    // signal inverter, its drive limited and its output clamped
    overdrive = knee * softplus((tia_curve + V(in, vss) - sig_vin) / knee);
    drive = sig_gmn / (2 * tia_curve) * (overdrive * overdrive - level * level) / slope
        + sig_gmp * V(sig_gp, vss);
    I(sig_out, vss) <+ tia_idrive * tanh(drive / tia_idrive)
        + sig_go * (V(sig_out, vss) - sig_vout) + ddt(sig_co * V(sig_out, vss))
        + clamp(V(sig_out, vss), tia_vlow, tia_vhigh, clamp_g, clamp_knee);
    I(sig_out, sig_load) <+ ddt(sig_cx * V(sig_out, sig_load));
    I(sig_load, vss) <+ sig_gx * V(sig_load, vss);

    // input noise of the whole front end, referred to the signal input
    I(in, vss) <+ white_noise(noise_white, "white") + flicker_noise(noise_flicker, 1, "flicker");
    I(sig_out, vss) <+ white_noise(noise_voltage * pow(sig_gmn + sig_gmp, 2), "voltage");

    // dummy TIA, trim current out of its input
    I(ref_in, vss) <+ ref_gin * (V(ref_in, vss) - ref_vin) + ddt(ref_cin * V(ref_in, vss))
        + lsb * (code - 16);
    I(ref_in, ref_rf) <+ 2 * ref_gf * (V(ref_in, vss) - ref_vin - V(ref_rf, vss) + (ref_vin + ref_vout) / 2);
    I(ref_rf, ref_out) <+ 2 * ref_gf * (V(ref_rf, vss) - (ref_vin + ref_vout) / 2 - V(ref_out, vss) + ref_vout);
    I(ref_rf, vss) <+ ddt(ref_cm * V(ref_rf, vss));
    I(ref_in, ref_out) <+ ddt(ref_cf * V(ref_in, ref_out));
    I(ref_in, ref_gp) <+ ddt(ref_cc * V(ref_in, ref_gp));
    I(ref_gp, vss) <+ ref_grb * V(ref_gp, vss) + ddt(ref_cgp * V(ref_gp, vss));
    I(ref_gp, ref_out) <+ ddt(ref_cgd * V(ref_gp, ref_out));

    // dummy inverter
    overdrive = knee * softplus((tia_curve + V(ref_in, vss) - ref_vin) / knee);
    drive = ref_gmn / (2 * tia_curve) * (overdrive * overdrive - level * level) / slope
        + ref_gmp * V(ref_gp, vss);
    I(ref_out, vss) <+ tia_idrive * tanh(drive / tia_idrive)
        + ref_go * (V(ref_out, vss) - ref_vout) + ddt(ref_co * V(ref_out, vss))
        + clamp(V(ref_out, vss), tia_vlow, tia_vhigh, clamp_g, clamp_knee);
    I(ref_out, ref_load) <+ ddt(ref_cx * V(ref_out, ref_load));
    I(ref_load, vss) <+ ref_gx * V(ref_load, vss);

    // post-amplifier's poles and zeros on 1 S nodes, the slope and bend
    // nodes holding 1 ns and 1 ns^2 times the first and second derivatives
    difference = V(ref_out, sig_out) - ref_vout + sig_vout;
    I(post, vss) <+ V(post, vss) + ddt(post_p1 * V(post, vss)) + ddt(post_p2 / 1e-9 * V(post_slope, vss))
        + ddt(post_p3 / 1e-18 * V(post_bend, vss))
        - difference - ddt(post_z1 * difference) - ddt(post_z2 / 1e-9 * V(difference_slope, vss))
        - ddt(post_z3 / 1e-18 * V(difference_bend, vss));
    I(post_slope, vss) <+ V(post_slope, vss) - ddt(1e-9 * V(post, vss));
    I(post_bend, vss) <+ V(post_bend, vss) - ddt(1e-9 * V(post_slope, vss));
    I(difference_slope, vss) <+ V(difference_slope, vss) - ddt(1e-9 * difference);
    I(difference_bend, vss) <+ V(difference_bend, vss) - ddt(1e-9 * V(difference_slope, vss));

    // pair steering the loads' current, which falls to post_isteer when it is
    // steered wholly to one side
    steer = (post_gm * V(post, vss) + offset / post_rl) / (2 * post_iq);
    steer = steer / pow(1 + pow(abs(steer), post_sharpness), 1 / post_sharpness);
    total = 2 * post_iq - (2 * post_iq - post_isteer) * steer * steer;
    I(outp, vss) <+ total * (1 - steer) / 2 + ddt(post_cout * V(outp, vss));
    I(outn, vss) <+ total * (1 + steer) / 2 + ddt(post_cout * V(outn, vss));
    I(vdd, outp) <+ V(vdd, outp) / post_rl;
    I(vdd, outn) <+ V(vdd, outn) / post_rl;

    // supply and bias pin
    I(vdd, vss) <+ idd;
    I(ibias, vss) <+ gbias * V(ibias, vss);
end

endmodule
