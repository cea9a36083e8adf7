// Behavioural model of the Giadu 24 GHz bi-directional amplifier macro.

`include "constants.vams"
`include "disciplines.vams"

module giadu(ANT, TRX, DIR, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, IREF, VDD, VSS);
    inout ANT, TRX, DIR, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, IREF, VDD, VSS;
    electrical ANT, TRX, DIR, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, IREF, VDD, VSS;
    electrical res_rx, coil_rx, res_tx, coil_tx;     // band-pass resonators
    electrical coil_ant, coil_trx;                   // port inductor currents
    electrical sel;                                  // direction, 0 receive, 1 transmit

    // PORT ADMITTANCES, parallel G, C and 1/L to VSS
    parameter real g_ant_rx = 20m from [0:inf);
    parameter real c_ant_rx = 0 from [0:inf);
    parameter real gamma_ant_rx = 0 from [0:inf);   // 1/L, 1/H
    parameter real g_trx_rx = 20m from [0:inf);
    parameter real c_trx_rx = 0 from [0:inf);
    parameter real gamma_trx_rx = 0 from [0:inf);
    parameter real g_ant_tx = 20m from [0:inf);
    parameter real c_ant_tx = 0 from [0:inf);
    parameter real gamma_ant_tx = 0 from [0:inf);
    parameter real g_trx_tx = 20m from [0:inf);
    parameter real c_trx_tx = 0 from [0:inf);
    parameter real gamma_trx_tx = 0 from [0:inf);

    // FORWARD PATHS, ANT to TRX in receive and TRX to ANT in transmit
    parameter real gm_rx = 0;                        // S, signed, at the centre frequency
    parameter real f0_rx = 24G from (0:inf);
    parameter real q_rx = 1 from (0:inf);
    parameter real phi_rx = 0;                       // rad, phase lag at f0
    parameter real vlim_rx = 1 from (0:inf);         // V at the resonator, sets the compression
    parameter real gm_tx = 0;
    parameter real f0_tx = 24G from (0:inf);
    parameter real q_tx = 1 from (0:inf);
    parameter real phi_tx = 0;
    parameter real vlim_tx = 1 from (0:inf);

    // REVERSE PATHS, TRX to ANT in receive and ANT to TRX in transmit
    parameter real gr_rx = 0;
    parameter real cr_rx = 0;
    parameter real gr_tx = 0;
    parameter real cr_tx = 0;

    // NOISE, shunt current at the input port
    parameter real in2_rx = 0 from [0:inf);          // A^2/Hz
    parameter real in2_tx = 0 from [0:inf);

    // DIRECTION
    parameter real tau_dir = 1n from (0:inf);
    parameter real v_width = 20m from (0:inf);       // width of the logic thresholds

    // SUPPLY AND REFERENCE
    parameter real i0_rx = 0;
    parameter real k_rx = 0;
    parameter real i0_tx = 0;
    parameter real k_tx = 0;
    parameter real a_code = 0 from [0:inf);
    parameter real is_ref = 1e-12 from (0:inf);
    parameter real vn_ref = 0.05 from (0:inf);

    localparam real g_unit = 1m;                     // scale of the internal nodes
    localparam real t_unit = 1p;
    localparam real g_leak = 1e-12;                  // keeps the integrator nodes defined at DC

    real s, target, code, qref, iref;
    real g_ant, c_ant, gamma_ant, g_trx, c_trx, gamma_trx;
    real w0_rx, w0_tx, drive_rx, drive_tx;

    analog begin
        // DIRECTION SELECTOR
        target = 0.5 * (1 + tanh((V(DIR, VSS) - 0.5 * V(VDD, VSS)) / v_width));
        I(sel) <+ g_unit * (V(sel) - target);
        I(sel) <+ g_unit * ddt(tau_dir * V(sel));
        s = V(sel);

        // PORTS
        g_ant = (1 - s) * g_ant_rx + s * g_ant_tx;
        c_ant = (1 - s) * c_ant_rx + s * c_ant_tx;
        gamma_ant = (1 - s) * gamma_ant_rx + s * gamma_ant_tx;
        g_trx = (1 - s) * g_trx_rx + s * g_trx_tx;
        c_trx = (1 - s) * c_trx_rx + s * c_trx_tx;
        gamma_trx = (1 - s) * gamma_trx_rx + s * gamma_trx_tx;

        // V(coil) is the time integral of V(port) over t_unit, so the inductor current
        // is gamma * t_unit * V(coil).
        I(ANT, VSS) <+ g_ant * V(ANT, VSS) + ddt(c_ant * V(ANT, VSS)) + gamma_ant * t_unit * V(coil_ant);
        I(coil_ant) <+ g_leak * V(coil_ant) + g_unit * (ddt(t_unit * V(coil_ant)) - V(ANT, VSS));
        I(TRX, VSS) <+ g_trx * V(TRX, VSS) + ddt(c_trx * V(TRX, VSS)) + gamma_trx * t_unit * V(coil_trx);
        I(coil_trx) <+ g_leak * V(coil_trx) + g_unit * (ddt(t_unit * V(coil_trx)) - V(TRX, VSS));

        // BAND-PASS RESONATORS, V(res) = H(s) V(input), unity at f0
        w0_rx = 2 * `M_PI * f0_rx;
        I(res_rx) <+ g_unit * (V(res_rx) - V(ANT, VSS)) + ddt(q_rx * g_unit / w0_rx * V(res_rx))
                     + w0_rx * q_rx * g_unit * t_unit * V(coil_rx);
        I(coil_rx) <+ g_leak * V(coil_rx) + g_unit * (ddt(t_unit * V(coil_rx)) - V(res_rx));
        w0_tx = 2 * `M_PI * f0_tx;
        I(res_tx) <+ g_unit * (V(res_tx) - V(TRX, VSS)) + ddt(q_tx * g_unit / w0_tx * V(res_tx))
                     + w0_tx * q_tx * g_unit * t_unit * V(coil_tx);
        I(coil_tx) <+ g_leak * V(coil_tx) + g_unit * (ddt(t_unit * V(coil_tx)) - V(res_tx));

        // FORWARD TRANSCONDUCTANCE WITH COMPRESSION
        // w0 * t_unit * V(coil) lags V(res) by 90 degrees at f0, so the blend of
        // the two is V(res) delayed by phi there.
        drive_rx = cos(phi_rx) * V(res_rx) + sin(phi_rx) * w0_rx * t_unit * V(coil_rx);
        drive_tx = cos(phi_tx) * V(res_tx) + sin(phi_tx) * w0_tx * t_unit * V(coil_tx);
        I(TRX, VSS) <+ (1 - s) * gm_rx * vlim_rx * tanh(drive_rx / vlim_rx);
        I(ANT, VSS) <+ s * gm_tx * vlim_tx * tanh(drive_tx / vlim_tx);

        // REVERSE TRANSCONDUCTANCE
        I(ANT, VSS) <+ (1 - s) * (gr_rx * V(TRX, VSS) + ddt(cr_rx * V(TRX, VSS)));
        I(TRX, VSS) <+ s * (gr_tx * V(ANT, VSS) + ddt(cr_tx * V(ANT, VSS)));

        // NOISE
        I(ANT, VSS) <+ white_noise((1 - s) * in2_rx, "input_rx");
        I(TRX, VSS) <+ white_noise(s * in2_tx, "input_tx");

        // TRIM CODE AND REFERENCE
        code = 16 * 0.5 * (1 + tanh((V(TRIM4, VSS) - 0.5 * V(VDD, VSS)) / v_width))
             + 8 * 0.5 * (1 + tanh((V(TRIM3, VSS) - 0.5 * V(VDD, VSS)) / v_width))
             + 4 * 0.5 * (1 + tanh((V(TRIM2, VSS) - 0.5 * V(VDD, VSS)) / v_width))
             + 2 * 0.5 * (1 + tanh((V(TRIM1, VSS) - 0.5 * V(VDD, VSS)) / v_width))
             + 0.5 * (1 + tanh((V(TRIM0, VSS) - 0.5 * V(VDD, VSS)) / v_width));
        iref = is_ref * (limexp(V(IREF, VSS) / vn_ref) - 1);
        I(IREF, VSS) <+ iref;
        qref = iref / (1 + a_code * code);

        // SUPPLY CURRENT
        I(VDD, VSS) <+ (1 - s) * (i0_rx + k_rx * qref) + s * (i0_tx + k_tx * qref);
    end
endmodule
