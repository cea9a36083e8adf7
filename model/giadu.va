// Behavioural model of the Giadu 24 GHz bi-directional amplifier macro.

`include "constants.vams"
`include "disciplines.vams"

module giadu(ANT, TRX, DIR, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, IREF, VDD, VSS);
    inout ANT, TRX, DIR, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, IREF, VDD, VSS;
    electrical ANT, TRX, DIR, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, IREF, VDD, VSS;
    electrical in_rx, in_coil_rx, res_rx, coil_rx;   // band-pass sections, input then output
    electrical in_tx, in_coil_tx, res_tx, coil_tx;
    electrical noise_rx, noise_coil_rx;              // noise shaping resonators
    electrical noise_tx, noise_coil_tx;
    electrical coil_ant, coil_trx;                   // port inductor currents
    electrical branch_ant, charge_ant, branch_trx, charge_trx;   // series branch current and charge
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

    // PORT SERIES BRANCHES, R, L and C in series to VSS
    parameter real rs_ant_rx = 1G from (0:inf);
    parameter real ls_ant_rx = 0 from [0:inf);
    parameter real cs_ant_rx = 1f from (0:inf);
    parameter real rs_trx_rx = 1G from (0:inf);
    parameter real ls_trx_rx = 0 from [0:inf);
    parameter real cs_trx_rx = 1f from (0:inf);
    parameter real rs_ant_tx = 1G from (0:inf);
    parameter real ls_ant_tx = 0 from [0:inf);
    parameter real cs_ant_tx = 1f from (0:inf);
    parameter real rs_trx_tx = 1G from (0:inf);
    parameter real ls_trx_tx = 0 from [0:inf);
    parameter real cs_trx_tx = 1f from (0:inf);

    // FORWARD PATHS, ANT to TRX in receive and TRX to ANT in transmit
    parameter real gm_rx = 0;                        // S, signed, at the centre frequencies
    parameter real f1_rx = 24G from (0:inf);         // input section
    parameter real q1_rx = 1 from (0:inf);
    parameter real f2_rx = 24G from (0:inf);         // output section
    parameter real q2_rx = 1 from (0:inf);
    parameter real phi_rx = 0;                       // rad, phase lag of the tap at f2
    parameter real vlim_rx = 1 from (0:inf);         // V at the output section, sets the compression
    parameter real gm_tx = 0;
    parameter real f1_tx = 24G from (0:inf);
    parameter real q1_tx = 1 from (0:inf);
    parameter real f2_tx = 24G from (0:inf);
    parameter real q2_tx = 1 from (0:inf);
    parameter real phi_tx = 0;
    parameter real vlim_tx = 1 from (0:inf);

    // REVERSE PATHS, TRX to ANT in receive and ANT to TRX in transmit
    parameter real gr_rx = 0;
    parameter real cr_rx = 0;
    parameter real gr_tx = 0;
    parameter real cr_tx = 0;

    // NOISE, shunt current at the input port, white plus a band-pass part
    parameter real in2_rx = 0 from [0:inf);          // A^2/Hz
    parameter real in2_peak_rx = 0 from [0:inf);     // A^2/Hz at fn
    parameter real fn_rx = 20G from (0:inf);
    parameter real qn_rx = 1 from (0:inf);
    parameter real in2_tx = 0 from [0:inf);
    parameter real in2_peak_tx = 0 from [0:inf);
    parameter real fn_tx = 20G from (0:inf);
    parameter real qn_tx = 1 from (0:inf);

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
    real rs_ant, ls_ant, cs_ant, rs_trx, ls_trx, cs_trx;
    real w1_rx, w2_rx, w1_tx, w2_tx, wn_rx, wn_tx, drive_rx, drive_tx;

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

        // SERIES BRANCHES
        // The branch current is g_unit * V(branch) and its charge g_unit * t_unit * V(charge).
        rs_ant = (1 - s) * rs_ant_rx + s * rs_ant_tx;
        ls_ant = (1 - s) * ls_ant_rx + s * ls_ant_tx;
        cs_ant = (1 - s) * cs_ant_rx + s * cs_ant_tx;
        rs_trx = (1 - s) * rs_trx_rx + s * rs_trx_tx;
        ls_trx = (1 - s) * ls_trx_rx + s * ls_trx_tx;
        cs_trx = (1 - s) * cs_trx_rx + s * cs_trx_tx;
        I(ANT, VSS) <+ g_unit * V(branch_ant);
        I(branch_ant) <+ g_unit * (rs_ant * g_unit * V(branch_ant) + ddt(ls_ant * g_unit * V(branch_ant))
                                   + g_unit * t_unit * V(charge_ant) / cs_ant - V(ANT, VSS));
        I(charge_ant) <+ g_leak * V(charge_ant) + g_unit * (ddt(t_unit * V(charge_ant)) - V(branch_ant));
        I(TRX, VSS) <+ g_unit * V(branch_trx);
        I(branch_trx) <+ g_unit * (rs_trx * g_unit * V(branch_trx) + ddt(ls_trx * g_unit * V(branch_trx))
                                   + g_unit * t_unit * V(charge_trx) / cs_trx - V(TRX, VSS));
        I(charge_trx) <+ g_leak * V(charge_trx) + g_unit * (ddt(t_unit * V(charge_trx)) - V(branch_trx));

        // BAND-PASS SECTIONS IN CASCADE, V(node) = H(s) V(drive), unity at the section's centre
        w1_rx = 2 * `M_PI * f1_rx;
        I(in_rx) <+ g_unit * (V(in_rx) - V(ANT, VSS)) + ddt(q1_rx * g_unit / w1_rx * V(in_rx))
                    + w1_rx * q1_rx * g_unit * t_unit * V(in_coil_rx);
        I(in_coil_rx) <+ g_leak * V(in_coil_rx) + g_unit * (ddt(t_unit * V(in_coil_rx)) - V(in_rx));
        w2_rx = 2 * `M_PI * f2_rx;
        I(res_rx) <+ g_unit * (V(res_rx) - V(in_rx)) + ddt(q2_rx * g_unit / w2_rx * V(res_rx))
                     + w2_rx * q2_rx * g_unit * t_unit * V(coil_rx);
        I(coil_rx) <+ g_leak * V(coil_rx) + g_unit * (ddt(t_unit * V(coil_rx)) - V(res_rx));
        w1_tx = 2 * `M_PI * f1_tx;
        I(in_tx) <+ g_unit * (V(in_tx) - V(TRX, VSS)) + ddt(q1_tx * g_unit / w1_tx * V(in_tx))
                    + w1_tx * q1_tx * g_unit * t_unit * V(in_coil_tx);
        I(in_coil_tx) <+ g_leak * V(in_coil_tx) + g_unit * (ddt(t_unit * V(in_coil_tx)) - V(in_tx));
        w2_tx = 2 * `M_PI * f2_tx;
        I(res_tx) <+ g_unit * (V(res_tx) - V(in_tx)) + ddt(q2_tx * g_unit / w2_tx * V(res_tx))
                     + w2_tx * q2_tx * g_unit * t_unit * V(coil_tx);
        I(coil_tx) <+ g_leak * V(coil_tx) + g_unit * (ddt(t_unit * V(coil_tx)) - V(res_tx));

        // FORWARD TRANSCONDUCTANCE WITH COMPRESSION
        // w2 * t_unit * V(coil) lags V(res) by 90 degrees at f2, so the blend of
        // the two is V(res) delayed by phi there.
        drive_rx = cos(phi_rx) * V(res_rx) + sin(phi_rx) * w2_rx * t_unit * V(coil_rx);
        drive_tx = cos(phi_tx) * V(res_tx) + sin(phi_tx) * w2_tx * t_unit * V(coil_tx);
        I(TRX, VSS) <+ (1 - s) * gm_rx * vlim_rx * tanh(drive_rx / vlim_rx);
        I(ANT, VSS) <+ s * gm_tx * vlim_tx * tanh(drive_tx / vlim_tx);

        // REVERSE TRANSCONDUCTANCE
        I(ANT, VSS) <+ (1 - s) * (gr_rx * V(TRX, VSS) + ddt(cr_rx * V(TRX, VSS)));
        I(TRX, VSS) <+ s * (gr_tx * V(ANT, VSS) + ddt(cr_tx * V(ANT, VSS)));

        // NOISE
        // The band-pass part is a white current of in2_peak into a resonator of
        // conductance g_unit at fn, and g_unit times its voltage goes to the port.
        I(ANT, VSS) <+ white_noise((1 - s) * in2_rx, "input_rx");
        I(TRX, VSS) <+ white_noise(s * in2_tx, "input_tx");
        wn_rx = 2 * `M_PI * fn_rx;
        I(noise_rx) <+ g_unit * V(noise_rx) + ddt(qn_rx * g_unit / wn_rx * V(noise_rx))
                       + wn_rx * qn_rx * g_unit * t_unit * V(noise_coil_rx);
        I(noise_rx) <+ white_noise(in2_peak_rx, "shaped_rx");
        I(noise_coil_rx) <+ g_leak * V(noise_coil_rx) + g_unit * (ddt(t_unit * V(noise_coil_rx)) - V(noise_rx));
        I(ANT, VSS) <+ (1 - s) * g_unit * V(noise_rx);
        wn_tx = 2 * `M_PI * fn_tx;
        I(noise_tx) <+ g_unit * V(noise_tx) + ddt(qn_tx * g_unit / wn_tx * V(noise_tx))
                       + wn_tx * qn_tx * g_unit * t_unit * V(noise_coil_tx);
        I(noise_tx) <+ white_noise(in2_peak_tx, "shaped_tx");
        I(noise_coil_tx) <+ g_leak * V(noise_coil_tx) + g_unit * (ddt(t_unit * V(noise_coil_tx)) - V(noise_tx));
        I(TRX, VSS) <+ s * g_unit * V(noise_tx);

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
