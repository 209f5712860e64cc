// Bunvic frequency model

`include "constants.vams"
`include "disciplines.vams"

module vfc(vin, vref12, vref03, sel_in, sel_12, sel_03, tap, t0, t1, t2, t3, t4, fout_mhz);
    input vin, vref12, vref03, sel_in, sel_12, sel_03, tap, t0, t1, t2, t3, t4;
    output fout_mhz;
    electrical vin, vref12, vref03, sel_in, sel_12, sel_03, tap, t0, t1, t2, t3, t4, fout_mhz;

    // Logic threshold of the select, range and trim inputs
    parameter real vlogic = 0.9;

    // Divider ratio in each range
    parameter real a0 = 0.25 from (0:1);
    parameter real a1 = 0.5 from (0:1);

    // Mirror input current, i = g * va + ioff, each term quadratic in temperature
    parameter real g0 = 50u from (0:inf);
    parameter real g1 = 0;
    parameter real g2 = 0;
    parameter real ioff0 = 0;
    parameter real ioff1 = 0;
    parameter real ioff2 = 0;

    // Charge bank ratio at code 0 and the step of each trim bit
    parameter real kc_base = 0.75 from (0:inf);
    parameter real kc_bit0 = 0.016667;
    parameter real kc_bit1 = 0.033333;
    parameter real kc_bit2 = 0.066667;
    parameter real kc_bit3 = 0.133333;
    parameter real kc_bit4 = 0.266667;
    parameter real kc1 = 0;
    parameter real kc2 = 0;

    // Discharge bank ratio, likewise
    parameter real kd_base = 0.75 from (0:inf);
    parameter real kd_bit0 = 0.016667;
    parameter real kd_bit1 = 0.033333;
    parameter real kd_bit2 = 0.066667;
    parameter real kd_bit3 = 0.133333;
    parameter real kd_bit4 = 0.266667;
    parameter real kd1 = 0;
    parameter real kd2 = 0;

    // Swing between the thresholds
    parameter real swing0 = 0.4 from (0:inf);
    parameter real swing1 = 0;
    parameter real swing2 = 0;

    // Capacitance while charging and while discharging
    parameter real cc0 = 26p from (0:inf);
    parameter real cc1 = 0;
    parameter real cc2 = 0;
    parameter real cd0 = 26p from (0:inf);
    parameter real cd1 = 0;
    parameter real cd2 = 0;

    // Loop delay at the high and the low threshold
    parameter real th0 = 10n from [0:inf);
    parameter real th1 = 0;
    parameter real th2 = 0;
    parameter real tl0 = 10n from [0:inf);
    parameter real tl1 = 0;
    parameter real tl2 = 0;

    // Reference temperature of the terms
    parameter real tref = 27;

    // Least input current, so that a deselected input gives a slow oscillator and not a pole
    parameter real imin = 1n from (0:inf);

    real dt, v, a, va, i, code_c, code_d, kc, kd, ic, id;
    real swing, cc, cd, th, tl, period;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tref;

        // Selected input
        if (V(sel_in) > vlogic)
            v = V(vin);
        else if (V(sel_12) > vlogic)
            v = V(vref12);
        else if (V(sel_03) > vlogic)
            v = V(vref03);
        else
            v = 0;

        // Divider tap
        if (V(tap) > vlogic)
            a = a1;
        else
            a = a0;
        va = a * v;

        // Current through Rs into the mirror
        i = g0 * (1 + g1 * dt + g2 * dt * dt) * va + ioff0 + ioff1 * dt + ioff2 * dt * dt;
        if (i < imin)
            i = imin;

        // Trimmed bank ratios
        code_c = kc_base;
        code_d = kd_base;
        if (V(t0) > vlogic) begin
            code_c = code_c + kc_bit0;
            code_d = code_d + kd_bit0;
        end
        if (V(t1) > vlogic) begin
            code_c = code_c + kc_bit1;
            code_d = code_d + kd_bit1;
        end
        if (V(t2) > vlogic) begin
            code_c = code_c + kc_bit2;
            code_d = code_d + kd_bit2;
        end
        if (V(t3) > vlogic) begin
            code_c = code_c + kc_bit3;
            code_d = code_d + kd_bit3;
        end
        if (V(t4) > vlogic) begin
            code_c = code_c + kc_bit4;
            code_d = code_d + kd_bit4;
        end
        kc = code_c * (1 + kc1 * dt + kc2 * dt * dt);
        kd = code_d * (1 + kd1 * dt + kd2 * dt * dt);
        ic = kc * i;
        id = kd * i;

        // Ramp terms
        swing = swing0 * (1 + swing1 * dt + swing2 * dt * dt);
        cc = cc0 * (1 + cc1 * dt + cc2 * dt * dt);
        cd = cd0 * (1 + cd1 * dt + cd2 * dt * dt);
        th = th0 * (1 + th1 * dt + th2 * dt * dt);
        tl = tl0 * (1 + tl1 * dt + tl2 * dt * dt);

        // Each ramp crosses the swing, then overshoots for the loop delay at its end
        period = swing * (cc / ic + cd / id) + th * (1 + ic / id) + tl * (1 + id / ic);

        // Frequency as a voltage, 1 V per MHz
        V(fout_mhz) <+ 1e-6 / period;
    end
endmodule
