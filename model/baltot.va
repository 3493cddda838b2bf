// baltot channel, behavioural model for OpenVAF
`include "disciplines.vams"
`include "constants.vams"

module baltot(IN, OUT, VTH, VBL, POL, RANGE, EN, VDD, VSS);
    inout IN, OUT, VTH, VBL, POL, RANGE, EN, VDD, VSS;
    electrical IN, OUT, VTH, VBL, POL, RANGE, EN, VDD, VSS;

        electrical csa, pz, totin, ota, totout, lag, hold, dec;

    // CSA
    parameter real in_level = 0.22 from (0:inf);
    parameter real csa_level = 0.67 from (0:inf);
    parameter real gm1 = 12.4e-3 from (0:inf);
    parameter real csa_gain = 1e4 from (1:inf);
    parameter real cgs = 2.1e-12 from [0:inf);
    parameter real cf = 300e-15 from (0:inf);
    parameter real rf = 2.6e6 from (0:inf);
    parameter real csa_load = 6.3e-12 from (0:inf);

    // pole-zero copy and current buffer
    parameter real gain = 20 from (0:inf);
    parameter real tau_buffer = 5e-9 from (0:inf);

    // ToT stage, coarse and fine
    parameter real id_coarse = 2.94e-6 from (0:inf);
    parameter real id_fine = 0.735e-6 from (0:inf);
    parameter real knee_coarse = 0.13 from (0:inf);
    parameter real knee_fine = 0.13 from (0:inf);
    parameter real cftot_coarse = 655e-15 from (0:inf);
    parameter real cftot_fine = 130e-15 from (0:inf);
    parameter real cin_coarse = 3.03e-12 from (0:inf);
    parameter real cin_fine = 0.78e-12 from (0:inf);
    parameter real lag_coarse = 0 from [0:inf);
    parameter real lag_fine = 8e-9 from [0:inf);
    parameter real ota_gain = 1e3 from (1:inf);
    parameter real ota_gbw = 120e6 from (0:inf);
    parameter real totout_headroom = 0.25 from [0:inf);
    parameter real totout_floor = 0.05 from [0:inf);

    // baseline holder
    parameter real blh_tail = 8e-9 from (0:inf);
    parameter real blh_knee = 0.07 from (0:inf);
    parameter real blh_cap = 8e-12 from (0:inf);
    parameter real blh_gout = 18e-6 from (0:inf);
    parameter real blh_offset = 0;

    // comparator
    parameter real cmp_offset = 0;
    parameter real cmp_hysteresis = 2e-3 from (0:inf);
    parameter real cmp_delay = 5e-9 from (0:inf);
    parameter real out_resistance = 1e3 from (0:inf);

    // pin decisions
    parameter real logic_width = 0.02 from (0:inf);

    // buffer current in volts per ampere, to keep the node within the solver's tolerances
    localparam real scale = 1e5;
    localparam real tiny = 1e-12;

    real vdd, mid, pol_sign, fine, enabled;
    real id, knee, cftot, cin, lag_tau, tau_ota;
    real v_high, v_low, target;
    real i_signal, i_pair, i_hold, loop_gain, x, out_level;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else if (x < -40)
                softplus = exp(x);
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real clip;
        input x, low, high;
        real x, low, high;
        begin
            clip = x - 0.005 * softplus((x - high) / 0.005) + 0.005 * softplus((low - x) / 0.005);
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        mid = 0.5 * vdd;
        pol_sign = -tanh((V(POL, VSS) - mid) / logic_width);
        fine = 0.5 * (1 + tanh((V(RANGE, VSS) - mid) / logic_width));
        enabled = 0.5 * (1 + tanh((V(EN, VSS) - mid) / logic_width));

        id = id_coarse + (id_fine - id_coarse) * fine;
        knee = knee_coarse + (knee_fine - knee_coarse) * fine;
        cftot = cftot_coarse + (cftot_fine - cftot_coarse) * fine;
        cin = cin_coarse + (cin_fine - cin_coarse) * fine;
        lag_tau = 1e-12 + lag_coarse + (lag_fine - lag_coarse) * fine;

        // CSA: M1 transconductance into the output node, Cf and the Rf copy back to IN
        I(IN, VSS) <+ ddt(cgs * V(IN, VSS));
        I(IN, csa) <+ ddt(cf * V(IN, csa));
        I(IN, VSS) <+ (csa_level - V(csa, VSS)) / rf;
        I(csa, VSS) <+ gm1 * (V(IN, VSS) - in_level) + (V(csa, VSS) - csa_level) * gm1 / csa_gain;
        I(csa, VSS) <+ ddt(csa_load * V(csa, VSS));

        // pole-zero copy, G times the Cf and Rf currents, through the buffer's pole
        I(pz, VSS) <+ V(pz, VSS) / scale + ddt(tau_buffer * V(pz, VSS) / scale);
        I(pz, VSS) <+ -gain * (ddt(cf * V(csa, VSS)) + (V(csa, VSS) - csa_level) / rf);

        // POL picks the sign that makes TOTOUT rise
        i_signal = -pol_sign * enabled * V(pz, VSS) / scale;

        // ToT integrator at TOTIN (relative to its reference), Cf,tot from TOTOUT, C_in to ground
        i_pair = id * tanh(V(lag, VBL) / knee);
        i_hold = blh_gout * V(hold, VSS);
        I(totin, VSS) <+ ddt(cin * V(totin, VSS));
        I(totin, totout) <+ ddt(cftot * V(totin, totout));
        I(totin, VSS) <+ i_signal - i_pair - i_hold;

        // OTA: one pole, and an output clipped between the floor and VDD less the headroom.
        // The unclipped state is pulled back to the clip level, so that the OTA does not wind up.
        v_high = V(VDD, VBL) - totout_headroom;
        v_low = V(VSS, VBL) + totout_floor;
        tau_ota = ota_gain / (`M_TWO_PI * ota_gbw);
        x = V(ota, VBL);
        target = clip(x, v_low, v_high);
        I(ota, VSS) <+ ota_gain * V(totin, VSS) + x + 10 * ota_gain * (x - target) + ddt(tau_ota * V(ota, VSS));

        // stiff output node, so that the Cf current does not move it
        I(totout, VSS) <+ V(totout, VBL) - target;

        // pair gates, behind the range's lag
        I(lag, VSS) <+ V(lag, totout) * 1e-6 + ddt(lag_tau * 1e-6 * V(lag, VSS));

        // baseline holder: slow gm-C integrator, slew limited by its tail
        I(hold, VSS) <+ -blh_tail * tanh((V(totout, VBL) - blh_offset) / blh_knee) + ddt(blh_cap * V(hold, VSS));

        // comparator with hysteresis; the decision node runs from -1 to +1
        x = V(totout, VTH) - cmp_offset + 0.5 * cmp_hysteresis * V(dec, VSS);
        loop_gain = 10;
        I(dec, VSS) <+ (V(dec, VSS) - tanh(loop_gain * x / (0.5 * cmp_hysteresis))) * 1e-6
                       + ddt(cmp_delay * 1e-6 * V(dec, VSS));
        out_level = enabled * 0.5 * (1 + V(dec, VSS));
        I(OUT, VSS) <+ (V(OUT, VSS) - out_level * vdd) / out_resistance;

        // pins that only sense
        I(VTH, VSS) <+ V(VTH, VSS) * tiny;
        I(VBL, VSS) <+ V(VBL, VSS) * tiny;
    end
endmodule
