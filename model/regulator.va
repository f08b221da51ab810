`include "constants.vams"
`include "disciplines.vams"

module regulator_model(vin, vss, vout, vref, trim0, trim1, trim2, trim3, trim4, cal_tap);
    inout vin, vss, vout, vref, trim0, trim1, trim2, trim3, trim4, cal_tap;
    electrical vin, vss, vout, vref, trim0, trim1, trim2, trim3, trim4, cal_tap;
    electrical gate, comp, boost, source, sink;

    // defaults are the model bench's figures at tt_1p20V_25C, rounded
    // loop offset at the ota input, swept by the trim benches
    parameter real offset = 0.0;

    // dividers
    parameter real ratio_zero = 1.0 from (0:1];
    parameter real ratio_step = -0.00390625 from (-1:0];
    parameter real r_divider = 320e3 from (0:inf);
    parameter real cal_ratio = 0.9375 from (0:1];
    parameter real r_tap = 17.8e3 from (0:inf);

    // ota
    parameter real i_base = 1.6e-6 from (0:inf);
    parameter real n_ota = 1.27 from (0:inf);
    parameter real ota_offset = 2.1e-3;
    parameter real gain = 480 from (0:inf);
    parameter real v_balance = 0.87;
    parameter real c_out = 0.18e-12 from [0:inf);
    parameter real tau_source = 80e-9 from (0:inf);
    parameter real tau_sink = 99e-9 from (0:inf);
    parameter real i_mirror = 1.16e-6 from (0:inf);
    parameter real source_exponent = 0.64 from [0:0.95];
    parameter real sink_exponent = 0.69 from [0:0.95];
    parameter real v_room_source = 0.04 from (0:inf);
    parameter real v_room_sink = 0.05 from (0:inf);

    // adaptive tail
    parameter real n_replica = 41 from (0:inf);
    parameter real i_cap = 70e-6 from (0:inf);
    parameter real k_boost = 1.09 from [0:inf);
    parameter real i_diode = 61e-6 from (0:inf);
    parameter real v_diode = 0.28;
    parameter real n_diode = 1.1 from (0:inf);
    parameter real c_boost = 0.4e-12 from (0:inf);

    // pass device
    parameter real i_spec = 2.4e-3 from (0:inf);
    parameter real v_threshold = 0.45;
    parameter real n_pass = 1.33 from (0:inf);
    parameter real theta = 0.4 from [0:inf);
    parameter real v_early = 0.56 from (0:inf);
    parameter real c_gs = 0.64e-12 from [0:inf);
    parameter real c_gd = 0.42e-12 from [0:inf);
    parameter real c_c = 17.9e-12 from (0:inf);
    parameter real r_c = 2.05e3 from (0:inf);

    real ut, code, ratio, fb, vd, balance, i_tail, steer, source_room, sink_room;
    real inversion, i_channel, i_pass, i_sense, i_boost;

    analog function real level;
        input v, threshold;
        real v, threshold;
        level = 0.5 * (1 + tanh((v - threshold) / 0.02));
    endfunction

    // integral of tau * (reference / current) ** exponent over the current, linear below a floor
    analog function real mirror_charge;
        input current, reference, tau, exponent;
        real current, reference, tau, exponent, least;
        begin
            least = 0.01 * reference;
            mirror_charge = tau * pow(reference, exponent)
                          * (pow(max(current, 0) + least, 1 - exponent) - pow(least, 1 - exponent)) / (1 - exponent)
                          + tau * pow(reference / least, exponent) * min(current, 0);
        end
    endfunction

    analog begin
        ut = $vt;

        // trim code and feedback tap
        code = level(V(trim0, vss), V(vin, vss) / 2)
             + 2 * level(V(trim1, vss), V(vin, vss) / 2)
             + 4 * level(V(trim2, vss), V(vin, vss) / 2)
             + 8 * level(V(trim3, vss), V(vin, vss) / 2)
             + 16 * level(V(trim4, vss), V(vin, vss) / 2);
        ratio = ratio_zero + ratio_step * code;
        fb = ratio * V(vout, vss);
        I(vout, vss) <+ V(vout, vss) / r_divider;

        // calibration tap, untrimmed
        I(cal_tap, vss) <+ (V(cal_tap, vss) - cal_ratio * V(vout, vss)) / r_tap;

        // pass device, weak to strong inversion with mobility reduction
        inversion = ln(1 + limexp((V(vin, gate) - v_threshold) / (2 * n_pass * ut)));
        i_channel = i_spec * inversion * inversion / (1 + theta * inversion);
        i_pass = i_channel * (1 + V(vin, vout) / v_early);
        I(vin, vout) <+ i_pass;

        // gate capacitances and miller compensation
        I(vin, gate) <+ c_gs * ddt(V(vin, gate));
        I(gate, vout) <+ c_gd * ddt(V(gate, vout));
        I(gate, comp) <+ c_c * ddt(V(gate, comp));
        I(comp, vout) <+ V(comp, vout) / r_c;

        // replica share, capped, into the sense diode and its gate capacitance
        // the replica drain does not follow vout, so its share is taken from the channel current
        i_sense = i_cap * tanh(i_channel / (n_replica * i_cap));
        inversion = ln(1 + limexp((V(boost, vss) - v_diode) / (2 * n_diode * ut)));
        i_boost = i_diode * inversion * inversion;
        I(boost, vss) <+ i_boost - i_sense;
        I(boost, vss) <+ c_boost * ddt(V(boost, vss));
        i_tail = i_base + k_boost * i_boost;

        // ota, tail-limited, with finite gain
        balance = (V(gate, vss) - v_balance) / gain;
        vd = fb - V(vref, vss) - offset - ota_offset - balance;
        steer = tanh(vd / (2 * n_ota * ut));

        // each side of the pair reaches the output through its own mirrors, whose time constant
        // tau * (i_mirror / i) ** exponent follows the current that they carry, so a side that
        // starts near zero current is slow to turn on. source and sink carry those currents in
        // microamps as voltages, and the lag is written as the charge of that time constant.
        I(source, vss) <+ V(source, vss) - 1e6 * i_tail * (1 + steer) / 2;
        I(source, vss) <+ ddt(mirror_charge(V(source, vss), 1e6 * i_mirror, tau_source, source_exponent));
        I(sink, vss) <+ V(sink, vss) - 1e6 * i_tail * (1 - steer) / 2;
        I(sink, vss) <+ ddt(mirror_charge(V(sink, vss), 1e6 * i_mirror, tau_sink, sink_exponent));

        // the mirrors run out of room near either rail
        source_room = tanh(max(V(vin, gate), 0) / v_room_source);
        sink_room = tanh(max(V(gate, vss), 0) / v_room_sink);
        I(vin, gate) <+ 1e-6 * V(source, vss) * source_room;
        I(gate, vss) <+ 1e-6 * V(sink, vss) * sink_room;
        I(gate, vss) <+ c_out * ddt(V(gate, vss));
    end
endmodule
