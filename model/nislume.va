// Behavioural model of the Nislume receiver's analog path, for the offload acquisition.
`include "constants.vams"
`include "disciplines.vams"

`define logistic(x) (0.5 * (1.0 + tanh(0.5 * (x))))

module nislume_model(inp, outp, outn, up, dn, clamp, line);
    inout inp;
    output outp, outn, up, dn, clamp;
    input [1:15] line;
    electrical inp, outp, outn, up, dn, clamp;
    electrical [1:15] line;
    electrical vout, vslope, vctl, vres, filt;

    // TRANSIMPEDANCE STAGE
    parameter real rt = 20.8e3 from (0:inf);        // low-band differential transimpedance
    parameter real f_pole = 40.1e6 from (0:inf);    // natural frequency of the pole pair
    parameter real q_pole = 0.687 from (0:inf);     // quality factor of the pole pair
    parameter real v_common = 0.736;                // output common mode
    parameter real r_input = 11.6e3 from (0:inf);   // low-frequency resistance seen at the input

    // SERVO
    parameter real gm_err = 6.12e-6 from (0:inf);   // error amplifier, on outp - outn
    parameter real i_err_max = 3.09e-6 from (0:inf);// its output current limit
    parameter real c_int = 0.163e-12 from (0:inf);  // integrator capacitance on vctl
    parameter real v_clamp = 0.345;                 // vctl where the clamp current reaches its flag level
    parameter real n_clamp = 1.3 from (0:inf);      // slope factor of the clamp follower
    parameter real i_clamp_flag = 25e-9 from (0:inf);// clamp current that sets the flag

    // SINK
    parameter real i_spec = 1.09e-6 from (0:inf);   // specific current of the sink device
    parameter real v_th = 0.582;                    // its threshold voltage
    parameter real n_sink = 1.246 from (0:inf);     // its slope factor, body effect included
    parameter real r_s = 199.2e3 from (0:inf);      // source degeneration

    // OFFLOAD
    parameter real i_unit = 0.502e-6 from [0:inf);  // one offload step

    // WINDOW
    parameter real tau_filter = 2.46e-6 from (0:inf); // residual low-pass
    parameter real r_filter = 2.0e6 from (0:inf);     // its series resistor, which loads vres
    parameter real v_low = 0.0604;                  // dn threshold on the filtered vres
    parameter real v_high = 0.2213;                 // up threshold on the filtered vres
    parameter real v_sharp = 1e-3 from (0:inf);     // comparator transition width
    parameter real v_logic = 1.2 from (0:inf);      // controller supply

    real w_pole, i_amplifier, i_sink, i_offload, i_error, i_clamp, clamp_drive, v_pinch;
    genvar unit;

    analog begin
        w_pole = `M_TWO_PI * f_pole;

        // OFFLOAD UNITS
        i_offload = 0.0;
        for (unit = 1; unit <= 15; unit = unit + 1)
            i_offload = i_offload + i_unit * `logistic((V(line[unit]) - 0.5 * v_logic) / (0.02 * v_logic));

        // DEGENERATED SINK
        // The source sits on vres = i_sink r_s, so the sink current is solved at node vres.
        v_pinch = (V(vctl) - v_th) / n_sink;
        i_sink = i_spec * pow(ln(1.0 + limexp((v_pinch - V(vres)) / (2.0 * $vt))), 2);
        I(vres) <+ V(vres) / r_s - i_sink;

        // INPUT NODE
        i_amplifier = V(inp) / r_input;
        I(inp) <+ i_amplifier + i_sink + i_offload;

        // POLE PAIR
        // vout is the differential output and vslope its derivative over w_pole.
        I(vout) <+ ddt(V(vout)) / w_pole - V(vslope);
        I(vslope) <+ ddt(V(vslope)) / w_pole + V(vslope) / q_pole + V(vout) - rt * i_amplifier;
        V(outp) <+ v_common + 0.5 * V(vout);
        V(outn) <+ v_common - 0.5 * V(vout);

        // INTEGRATOR AND CLAMP
        // The clamp follower conducts in weak inversion once vctl falls towards v_clamp.
        i_error = i_err_max * tanh(gm_err * V(vout) / i_err_max);
        clamp_drive = (v_clamp - V(vctl)) / (n_clamp * $vt);
        i_clamp = i_clamp_flag * limexp(clamp_drive);
        I(vctl) <+ c_int * ddt(V(vctl)) - i_error - i_clamp;
        V(clamp) <+ v_logic * `logistic(4.0 * clamp_drive);

        // RESIDUAL FILTER AND WINDOW
        // The filter resistor loads vres, so near the loop crossover it shunts r_s by about a tenth.
        I(vres, filt) <+ V(vres, filt) / r_filter;
        I(filt) <+ tau_filter / r_filter * ddt(V(filt));
        V(up) <+ v_logic * `logistic((V(filt) - v_high) / v_sharp);
        V(dn) <+ v_logic * `logistic((v_low - V(filt)) / v_sharp);
    end
endmodule
