// yermo-vband channel model

`include "disciplines.vams"
`include "constants.vams"

// logic level of a pin, 0 to 1, smooth about vdd/2
`define level(pin) (0.5 * (1 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / logic_knee)))

module vband_rx(rf, lo_p, lo_n, bb_p, bb_n, code5, code4, code3, code2, code1, code0, swap, comp, vdd, vss);
    inout rf, lo_p, lo_n, bb_p, bb_n, code5, code4, code3, code2, code1, code0, swap, comp, vdd, vss;
    electrical rf, lo_p, lo_n, bb_p, bb_n, code5, code4, code3, code2, code1, code0, swap, comp, vdd, vss;

    // fitted at a corner (model/params)
    parameter real gain_db = 20.0;
    parameter real p1db_dbm = -20.0;
    parameter real compression_leak = 0.0 from [0:0.565];
    parameter real input_ohm = 50.0 from (0:inf);
    parameter real output_ohm = 600.0 from (0:inf);
    parameter real output_farad = 0.5e-12 from [0:inf);
    parameter real load_drop_v = 0.2;
    parameter real offset_mv = 0.0;
    parameter real dac_step_mv = 3.0;
    parameter real comparator_offset_mv = 0.0;
    parameter real comparator_gain = 4.0 from (0:inf);

    // bench conditions the figures were fitted in
    parameter real source_ohm = 50.0 from (0:inf);
    parameter real load_ohm = 2000.0 from (0:inf);
    parameter real load_farad = 100e-15 from [0:inf);
    parameter real if_hz = 100e6 from (0:inf);

    // smooth switching
    parameter real lo_ohm = 100.0 from (0:inf);
    parameter real lo_knee = 0.01 from (0:inf);
    parameter real logic_knee = 0.02 from (0:inf);
    parameter real latch_knee = 0.01 from (0:inf);

    real omega, load_g, total_c, impedance, transconductance;
    real input_1db, cubic, input_limit, emf_half, clipped, compressed, lo_switch;
    real code, dc_volts, dc_amps, comparator_input, swapped;

    analog begin
        // find the output's impedance with the bench load at the IF
        omega = 2 * `M_PI * if_hz;
        load_g = 1 / output_ohm + 1 / load_ohm;
        total_c = output_farad + load_farad;
        impedance = 1 / sqrt(load_g * load_g + omega * omega * total_c * total_c);
        transconductance = pow(10, gain_db / 20) / impedance;

        // match the RF and LO inputs
        I(rf, vss) <+ V(rf, vss) / input_ohm;
        I(lo_p, lo_n) <+ V(lo_p, lo_n) / lo_ohm;

        // refer the input to the source's EMF/2
        emf_half = V(rf, vss) * (source_ohm + input_ohm) / (2 * input_ohm);

        // Compress it by x - a3 x^3, whose fundamental X - 3/4 a3 X^3 is 1 dB down
        // at the fitted P1dB, up to the limit where its slope 1 - 3 a3 x^2 has
        // fallen to the leak, and by a straight line of slope leak beyond. A leak
        // up to 0.565 keeps the 1 dB point within the limit.
        input_1db = sqrt(2 * source_ohm * 1e-3 * pow(10, p1db_dbm / 10));
        cubic = 4 * (1 - pow(10, -1.0 / 20)) / (3 * input_1db * input_1db);
        input_limit = sqrt((1 - compression_leak) / (3 * cubic));
        clipped = min(max(emf_half, -input_limit), input_limit);
        compressed = clipped - cubic * clipped * clipped * clipped + compression_leak * (emf_half - clipped);

        // Mix with the LO itself rather than take an envelope, so that the model
        // runs with the transistor benches' own RF and LO sources and its gain is
        // read at 100 MHz IF by the same fit. A square-wave LO has a fundamental
        // of 4/pi, which the pi/2 returns to the fitted gain.
        lo_switch = tanh(V(lo_p, lo_n) / lo_knee);

        // read the DAC code from six logic levels
        code = `level(code0) + 2 * `level(code1) + 4 * `level(code2)
            + 8 * `level(code3) + 16 * `level(code4) + 32 * `level(code5);

        // add the offset at code 32 and the DAC steps, both fitted into the bench load
        dc_volts = 1e-3 * (offset_mv + dac_step_mv * (code - 32));
        dc_amps = dc_volts * (1 / output_ohm + 1 / load_ohm);

        // drive the output's own resistance, split about the load drop below vdd
        I(bb_n, bb_p) <+ transconductance * `M_PI / 2 * compressed * lo_switch + dc_amps;
        I(bb_p, vdd) <+ (V(bb_p, vdd) + load_drop_v) / (0.5 * output_ohm);
        I(bb_n, vdd) <+ (V(bb_n, vdd) + load_drop_v) / (0.5 * output_ohm);
        I(bb_p, bb_n) <+ output_farad * ddt(V(bb_p, bb_n));

        // Compare bb_p and bb_n, crossed while swap is high. comp is high when inp
        // is above inn by more than the offset.
        swapped = `level(swap);
        comparator_input = (1 - 2 * swapped) * V(bb_p, bb_n);
        V(comp, vss) <+ V(vdd, vss) * 0.5 * (1 + tanh(comparator_gain * (comparator_input - 1e-3 * comparator_offset_mv) / latch_knee));
    end
endmodule
