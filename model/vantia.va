// vantia front end

`include "constants.vams"
`include "disciplines.vams"

module vantia(in, outp, outn, ibias, trim0, trim1, trim2, trim3, trim4, vdd, vss);
inout in, outp, outn, ibias, trim0, trim1, trim2, trim3, trim4, vdd, vss;
electrical in, outp, outn, ibias, trim0, trim1, trim2, trim3, trim4, vdd, vss;
electrical sig_out, sig_gp, sig_rf, sig_load, ref_in, ref_out, ref_gp, ref_rf, ref_load, post, slope;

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

// Post-amplifier, outp - outn = gain (ref_out - sig_out) (1 + z1 s) / (1 + p1 s + p2 s^2),
// the coupling of the dummy's output through the pair included
parameter real post_gain = 2;
parameter real post_z1 = 0;
parameter real post_p1 = 2e-9 from (0:inf);
parameter real post_p2 = 0 from [0:inf);
parameter real post_vcm = 1.4;

// Output offset at code 16, trim DAC step into the dummy input
parameter real offset = 0;
parameter real lsb = 4.6e-9;

// Input noise current: white (A^2/Hz), 1/f (A^2) and the inverter's voltage noise (V^2/Hz)
parameter real noise_white = 0 from [0:inf);
parameter real noise_flicker = 0 from [0:inf);
parameter real noise_voltage = 0 from [0:inf);

// Supply current and the bias pin's conductance at its operating point
parameter real idd = 3.7e-4 from [0:inf);
parameter real gbias = 1.5e-5 from (0:inf);

real code;

analog begin
    // trim pins read as fractions of the supply, b4 the MSB
    // The floor keeps the first Newton step, with the supply still at 0 V,
    // from dividing by zero.
    code = (V(trim0, vss) + 2 * V(trim1, vss) + 4 * V(trim2, vss)
        + 8 * V(trim3, vss) + 16 * V(trim4, vss)) / max(V(vdd, vss), 0.1);

    // signal TIA
    I(in, vss) <+ sig_gin * (V(in, vss) - sig_vin) + ddt(sig_cin * V(in, vss));
    I(in, sig_rf) <+ 2 * sig_gf * (V(in, vss) - sig_vin - V(sig_rf, vss) + (sig_vin + sig_vout) / 2);
    I(sig_rf, sig_out) <+ 2 * sig_gf * (V(sig_rf, vss) - (sig_vin + sig_vout) / 2 - V(sig_out, vss) + sig_vout);
    I(sig_rf, vss) <+ ddt(sig_cm * V(sig_rf, vss));
    I(in, sig_out) <+ ddt(sig_cf * V(in, sig_out));
    I(in, sig_gp) <+ ddt(sig_cc * V(in, sig_gp));
    I(sig_gp, vss) <+ sig_grb * V(sig_gp, vss) + ddt(sig_cgp * V(sig_gp, vss));
    I(sig_gp, sig_out) <+ ddt(sig_cgd * V(sig_gp, sig_out));
    I(sig_out, vss) <+ sig_gmn * (V(in, vss) - sig_vin) + sig_gmp * V(sig_gp, vss)
        + sig_go * (V(sig_out, vss) - sig_vout) + ddt(sig_co * V(sig_out, vss));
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
    I(ref_out, vss) <+ ref_gmn * (V(ref_in, vss) - ref_vin) + ref_gmp * V(ref_gp, vss)
        + ref_go * (V(ref_out, vss) - ref_vout) + ddt(ref_co * V(ref_out, vss));
    I(ref_out, ref_load) <+ ddt(ref_cx * V(ref_out, ref_load));
    I(ref_load, vss) <+ ref_gx * V(ref_load, vss);

    // post-amplifier poles and zero on 1 S nodes, slope holding 1 ns times d(post)/dt
    I(post, vss) <+ V(post, vss) + ddt(post_p1 * V(post, vss)) + ddt(post_p2 / 1e-9 * V(slope, vss))
        - post_gain * (V(ref_out, sig_out) - ref_vout + sig_vout + ddt(post_z1 * V(ref_out, sig_out)));
    I(slope, vss) <+ V(slope, vss) - ddt(1e-9 * V(post, vss));
    V(outp, vss) <+ post_vcm + (offset + V(post, vss)) / 2;
    V(outn, vss) <+ post_vcm - (offset + V(post, vss)) / 2;

    // supply and bias pin
    I(vdd, vss) <+ idd;
    I(ibias, vss) <+ gbias * V(ibias, vss);
end

endmodule
