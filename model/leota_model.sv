// ------------------------------------------------------------------------------
// leota_model.sv   Timed real-number model of the Leota switch
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module leota_model (
    input  logic       CLK,            // 80 MHz, VDDL domain
    input  logic       RST_N,          // asynchronous reset to isolate
    input  logic [1:0] MODE,           // 00/11 isolate, 01 TX, 10 RX
    input  real        a_tx,           // incident wave amplitude at TX, V peak into 50 ohm, 5.8 GHz
    input  real        a_ant,          // incident wave amplitude at ANT, V peak
    output real        b_ant,          // amplitude leaving ANT (from a_tx through the TX path, compressed)
    output real        b_rx,           // amplitude leaving RX (from a_ant through the RX path)
    output real        b_rx_tx,        // amplitude leaving RX from a_tx (leakage, for isolation)
    output logic       EN_TX,          // the sequencer's enables, straight from leota_seq
    output logic       EN_RX,
    output real        gate_ts,        // series gate voltages (V), after the level shifter delay and R_G*C_G
    output real        gate_rs,
    output real        loss_tx_ant_db, // present small-signal TX->ANT loss, dB, positive
    output real        loss_ant_rx_db, // present small-signal ANT->RX loss, dB
    output real        iso_tx_rx_db    // present TX->RX isolation, dB
);

    // ==========================================================================
    // Parameters
    // ==========================================================================
    // Capacitances in F, resistances in ohm, conductances in S, voltages in V,
    // delays and time constants in ns. C_NODE and G_NODE are an RF node with
    // its series device on and its shunt off. R_SHUNT and C_SHUNT are the same
    // node with the shunt on, as one series RC. C_CHANNEL and G_CHANNEL are
    // what an on series channel adds at each of its nodes. A gate delay is the
    // start of its fitted exponential after the enable edge.
`ifdef LEOTA_MODEL_PARAMS
    `include `LEOTA_MODEL_PARAMS
`else
    // Typical fit, written by signoff sim signoff/leota.toml model --corner tt on the
    // extracted core and level shifter

    // Supply and bias
    parameter real VDDH              = 3.300000e+00;
    parameter real V_BIAS            = 1.386440e+00;
    parameter real V_TH              = 8.422813e-01;

    // Outer plates and blocking capacitors
    parameter real C_PLATE_TX        = 2.937749e-14;
    parameter real G_PLATE_TX        = -1.446924e-06;
    parameter real C_BLOCK_TX        = 4.007725e-12;
    parameter real R_BLOCK_TX        = 5.495895e-02;
    parameter real C_PLATE_ANT       = 2.938009e-14;
    parameter real G_PLATE_ANT       = -1.407304e-08;
    parameter real C_BLOCK_ANT       = 4.007854e-12;
    parameter real R_BLOCK_ANT       = 5.484520e-02;
    parameter real C_PLATE_RX        = 2.937750e-14;
    parameter real G_PLATE_RX        = -1.450987e-06;
    parameter real C_BLOCK_RX        = 4.007725e-12;
    parameter real R_BLOCK_RX        = 5.495942e-02;

    // Series devices
    parameter real R_ON_TX           = 6.770655e+00;
    parameter real C_ON_TX           = 1.212751e-13;
    parameter real C_OFF_TX          = 5.471701e-14;
    parameter real G_OFF_TX          = -8.864383e-05;
    parameter real R_ON_RX           = 6.770655e+00;
    parameter real C_ON_RX           = 1.210946e-13;
    parameter real C_OFF_RX          = 5.454687e-14;
    parameter real G_OFF_RX          = -8.859873e-05;

    // RF nodes
    parameter real C_NODE_TX         = 2.279724e-13;
    parameter real G_NODE_TX         = 5.642858e-04;
    parameter real R_SHUNT_TX        = 1.237140e+01;
    parameter real C_SHUNT_TX        = 4.145491e-12;
    parameter real C_CHANNEL_TX      = 1.346979e-14;
    parameter real G_CHANNEL_TX      = 1.057004e-04;
    parameter real C_NODE_RX         = 2.282200e-13;
    parameter real G_NODE_RX         = 5.642902e-04;
    parameter real R_SHUNT_RX        = 1.236983e+01;
    parameter real C_SHUNT_RX        = 4.144840e-12;
    parameter real C_CHANNEL_RX      = 1.352733e-14;
    parameter real G_CHANNEL_RX      = 1.058652e-04;
    parameter real C_ANTI            = 2.296603e-13;
    parameter real G_ANTI            = 5.876573e-04;

    // Spirals, pads and wiring
    parameter real L_SPIRAL          = 1.211197e-09;
    parameter real R_SPIRAL          = 1.951544e+00;
    parameter real C_SPIRAL_OUTER    = 6.059601e-15;
    parameter real G_SPIRAL_OUTER    = 1.006430e-04;
    parameter real C_SPIRAL_INNER    = 6.059601e-15;
    parameter real G_SPIRAL_INNER    = 1.006430e-04;
    parameter real C_PAD             = 3.000000e-14;
    parameter real C_WIRE            = 1.500000e-14;

    // Compression
    parameter real RAPP_SAT          = 2.506479e+00;
    parameter real RAPP_P            = 2.605580e+00;

    // Gate drive
    parameter real DELAY_SERIES_RISE = 5.233937e-01;
    parameter real TAU_SERIES_RISE   = 3.132248e+00;
    parameter real DELAY_SERIES_FALL = 5.868334e+00;
    parameter real TAU_SERIES_FALL   = 1.777583e+00;
    parameter real DELAY_SHUNT_RISE  = 9.938110e-01;
    parameter real TAU_SHUNT_RISE    = 3.331446e+00;
    parameter real DELAY_SHUNT_FALL  = 7.944709e+00;
    parameter real TAU_SHUNT_FALL    = 1.752914e+00;
`endif

    localparam real FREQUENCY      = 5.8e9;
    localparam real OMEGA          = 2.0 * 3.14159265358979 * FREQUENCY;
    localparam real R0             = 50.0;
    localparam real SUBTHRESHOLD_V = 0.04;
    localparam real STEP_NS        = 0.05;

    // ==========================================================================
    // Complex arithmetic on pairs of reals
    // ==========================================================================
    typedef logic [127:0] complex_t;

    function automatic complex_t cx(input real re, input real im);
        return {$realtobits(re), $realtobits(im)};
    endfunction

    function automatic real re(input complex_t z);
        return $bitstoreal(z[127:64]);
    endfunction

    function automatic real im(input complex_t z);
        return $bitstoreal(z[63:0]);
    endfunction

    function automatic complex_t cadd(input complex_t a, input complex_t b);
        return cx(re(a) + re(b), im(a) + im(b));
    endfunction

    function automatic complex_t csub(input complex_t a, input complex_t b);
        return cx(re(a) - re(b), im(a) - im(b));
    endfunction

    function automatic complex_t cscale(input real k, input complex_t a);
        return cx(k * re(a), k * im(a));
    endfunction

    function automatic complex_t cmul(input complex_t a, input complex_t b);
        return cx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
    endfunction

    function automatic complex_t cdiv(input complex_t a, input complex_t b);
        real norm;
        norm = re(b) * re(b) + im(b) * im(b);
        return cx((re(a) * re(b) + im(a) * im(b)) / norm, (im(a) * re(b) - re(a) * im(b)) / norm);
    endfunction

    function automatic complex_t cinv(input complex_t a);
        return cdiv(cx(1.0, 0.0), a);
    endfunction

    function automatic real cabs(input complex_t a);
        return $sqrt(re(a) * re(a) + im(a) * im(a));
    endfunction

    // ==========================================================================
    // Elements at 5.8 GHz
    // ==========================================================================
    function automatic complex_t shunt_gc(input real g, input real c);
        return cx(g, OMEGA * c);
    endfunction

    function automatic complex_t series_rc(input real r, input real c);
        return cx(r, -1.0 / (OMEGA * c));
    endfunction

    function automatic complex_t series_rl(input real r, input real l);
        return cx(r, OMEGA * l);
    endfunction

    // Share of the full channel at a gate voltage, from the overdrive above
    // the RF node bias, smoothed through threshold
    function automatic real softplus(input real x);
        return (x > 20.0 * SUBTHRESHOLD_V) ? x : SUBTHRESHOLD_V * $ln(1.0 + $exp(x / SUBTHRESHOLD_V));
    endfunction

    function automatic real channel(input real voltage);
        return softplus(voltage - V_BIAS - V_TH) / softplus(VDDH - V_BIAS - V_TH);
    endfunction

    // ==========================================================================
    // Two-port chains
    // ==========================================================================
    typedef logic [511:0] abcd_t;

    function automatic abcd_t abcd(input complex_t a, input complex_t b, input complex_t c, input complex_t d);
        return {a, b, c, d};
    endfunction

    function automatic complex_t abcd_a(input abcd_t m); return m[511:384]; endfunction
    function automatic complex_t abcd_b(input abcd_t m); return m[383:256]; endfunction
    function automatic complex_t abcd_c(input abcd_t m); return m[255:128]; endfunction
    function automatic complex_t abcd_d(input abcd_t m); return m[127:0];   endfunction

    function automatic abcd_t port_end();
        return abcd(cx(1.0, 0.0), cx(0.0, 0.0), cx(0.0, 0.0), cx(1.0, 0.0));
    endfunction

    // A series impedance ahead of a chain
    function automatic abcd_t add_series(input complex_t z, input abcd_t m);
        return abcd(cadd(abcd_a(m), cmul(z, abcd_c(m))), cadd(abcd_b(m), cmul(z, abcd_d(m))),
                    abcd_c(m), abcd_d(m));
    endfunction

    // A shunt admittance ahead of a chain
    function automatic abcd_t add_shunt(input complex_t y, input abcd_t m);
        return abcd(abcd_a(m), abcd_b(m),
                    cadd(abcd_c(m), cmul(y, abcd_a(m))), cadd(abcd_d(m), cmul(y, abcd_b(m))));
    endfunction

    // Impedance into a chain whose far end sees R0
    function automatic complex_t input_impedance(input abcd_t m);
        return cdiv(cadd(cscale(R0, abcd_a(m)), abcd_b(m)), cadd(cscale(R0, abcd_c(m)), abcd_d(m)));
    endfunction

    // Far-end voltage over the near-end voltage, far end into R0
    function automatic complex_t voltage_ratio(input abcd_t m);
        return cdiv(cx(R0, 0.0), cadd(cscale(R0, abcd_a(m)), abcd_b(m)));
    endfunction

    // ==========================================================================
    // Switch at the present gate voltages
    // ==========================================================================
    // Chains run from anti out to a port and are built from the port inward.
    // A port chain holds the blocking capacitor, the outer plate with its
    // wiring, the spiral and the pad. An arm adds its RF node and series device.
    function automatic abcd_t port_chain(input real c_plate, input real g_plate, input real r_block,
                                         input real c_block);
        abcd_t chain;
        chain = add_shunt(shunt_gc(G_SPIRAL_OUTER, C_SPIRAL_OUTER + C_PAD), port_end());
        chain = add_series(series_rl(R_SPIRAL, L_SPIRAL), chain);
        chain = add_shunt(cadd(shunt_gc(g_plate, c_plate + C_WIRE), shunt_gc(G_SPIRAL_INNER, C_SPIRAL_INNER)),
                          chain);
        return add_series(series_rc(r_block, c_block), chain);
    endfunction

    // Series device: off capacitance plus the channel's share of the on admittance
    function automatic complex_t series_device(input real share, input real r_on, input real c_on,
                                               input real g_off, input real c_off);
        complex_t off;
        off = shunt_gc(g_off, c_off);
        return cadd(off, cscale(share, csub(shunt_gc(1.0 / r_on, c_on), off)));
    endfunction

    // RF node: between the node with both devices off and with the shunt on,
    // plus the series channel's share
    function automatic complex_t rf_node(input real series_share, input real shunt_share,
                                         input real g_node, input real c_node, input real r_shunt,
                                         input real c_shunt, input real g_channel, input real c_channel);
        complex_t both_off;
        both_off = csub(shunt_gc(g_node, c_node), shunt_gc(g_channel, c_channel));
        return cadd(both_off, cadd(cscale(series_share, shunt_gc(g_channel, c_channel)),
                                   cscale(shunt_share, csub(cinv(series_rc(r_shunt, c_shunt)), both_off))));
    endfunction

    function automatic abcd_t arm_chain(input complex_t device, input complex_t node, input abcd_t port);
        return add_series(cinv(device), add_shunt(node, port));
    endfunction

    // Transmission from one chain's port to another's, with the admittance
    // that loads anti besides the driving chain. The driving chain is read
    // from its port, which for a reciprocal chain swaps A and D.
    function automatic complex_t transmission(input abcd_t from, input abcd_t to, input complex_t load);
        complex_t anti;
        anti = cinv(cadd(cadd(abcd_d(from), cmul(abcd_b(from), load)),
                         cscale(R0, cadd(abcd_c(from), cmul(abcd_a(from), load)))));
        return cscale(2.0, cmul(anti, voltage_ratio(to)));
    endfunction

    // ==========================================================================
    // Sequencer
    // ==========================================================================
    leota_seq u_seq (.CLK, .RST_N, .MODE, .EN_TX, .EN_RX);

    // ==========================================================================
    // Gate drive
    // ==========================================================================
    // Gates 0 to 3 are g_ts, g_tsh, g_rs and g_rsh. Each follows an
    // exponential toward its driver's level, which changes a level-shifter
    // delay after its enable edge. An edge that arrives while another is
    // pending replaces it, as the shifter's own delay line does.
    localparam int TS = 0, TSH = 1, RS = 2, RSH = 3;

    real gate_from    [4];
    real gate_target  [4];
    real gate_since   [4];
    real gate_tau     [4];
    real next_level   [4];
    real next_time    [4];
    bit  next_pending [4];
    real gate         [4];

    function automatic real gate_at(input int i, input real now);
        return gate_target[i] + (gate_from[i] - gate_target[i]) * $exp(-(now - gate_since[i]) / gate_tau[i]);
    endfunction

    task automatic drive(input int i, input bit high, input real now);
        bit is_series;
        is_series       = (i == TS || i == RS);
        next_level[i]   = high ? VDDH : 0.0;
        next_time[i]    = now + (is_series ? (high ? DELAY_SERIES_RISE : DELAY_SERIES_FALL)
                                           : (high ? DELAY_SHUNT_RISE  : DELAY_SHUNT_FALL));
        next_pending[i] = 1'b1;
    endtask

    task automatic advance(input real now);
        for (int i = 0; i < 4; i++) begin
            if (next_pending[i] && now >= next_time[i]) begin
                gate_from[i]    = gate_at(i, next_time[i]);
                gate_since[i]   = next_time[i];
                gate_target[i]  = next_level[i];
                gate_tau[i]     = (i == TS || i == RS)
                                ? ((next_level[i] > gate_from[i]) ? TAU_SERIES_RISE : TAU_SERIES_FALL)
                                : ((next_level[i] > gate_from[i]) ? TAU_SHUNT_RISE  : TAU_SHUNT_FALL);
                next_pending[i] = 1'b0;
            end
            gate[i] = gate_at(i, now);
        end
    endtask

    // ==========================================================================
    // Update
    // ==========================================================================
    real gain_tx_ant;
    real gain_ant_rx;
    real gain_tx_rx;

    function automatic real loss_db(input real gain);
        return -20.0 * $log10(gain);
    endfunction

    function automatic real compress(input real amplitude);
        real linear;
        linear = gain_tx_ant * amplitude;
        return linear / ((1.0 + (linear / RAPP_SAT) ** (2.0 * RAPP_P)) ** (1.0 / (2.0 * RAPP_P)));
    endfunction

    // The network is solved again only once a gate has moved by more than
    // GATE_RESOLUTION_V, since most of the time every gate has settled.
    localparam real GATE_RESOLUTION_V = 1e-3;

    abcd_t tx_port, ant_port, rx_port;
    real   solved_gate [4];
    bit    solved = 1'b0;
    bit    ready  = 1'b0;

    function automatic bit gates_moved();
        for (int i = 0; i < 4; i++)
            if (gate[i] - solved_gate[i] > GATE_RESOLUTION_V || solved_gate[i] - gate[i] > GATE_RESOLUTION_V)
                return 1'b1;
        return !solved;
    endfunction

    task automatic solve_network();
        real      share_ts, share_tsh, share_rs, share_rsh;
        complex_t y_ts, y_rs, y_txi, y_rxi, y_anti, y_tx, y_ant, y_rx;
        abcd_t    tx_arm, rx_arm;

        share_ts  = channel(gate[TS]);
        share_tsh = channel(gate[TSH]);
        share_rs  = channel(gate[RS]);
        share_rsh = channel(gate[RSH]);

        y_ts   = series_device(share_ts, R_ON_TX, C_ON_TX, G_OFF_TX, C_OFF_TX);
        y_rs   = series_device(share_rs, R_ON_RX, C_ON_RX, G_OFF_RX, C_OFF_RX);
        y_txi  = rf_node(share_ts, share_tsh, G_NODE_TX, C_NODE_TX, R_SHUNT_TX, C_SHUNT_TX,
                         G_CHANNEL_TX, C_CHANNEL_TX);
        y_rxi  = rf_node(share_rs, share_rsh, G_NODE_RX, C_NODE_RX, R_SHUNT_RX, C_SHUNT_RX,
                         G_CHANNEL_RX, C_CHANNEL_RX);
        y_anti = cadd(shunt_gc(G_ANTI, C_ANTI),
                      cadd(cscale(share_ts, shunt_gc(G_CHANNEL_TX, C_CHANNEL_TX)),
                           cscale(share_rs, shunt_gc(G_CHANNEL_RX, C_CHANNEL_RX))));

        tx_arm = arm_chain(y_ts, y_txi, tx_port);
        rx_arm = arm_chain(y_rs, y_rxi, rx_port);
        y_tx   = cinv(input_impedance(tx_arm));
        y_ant  = cinv(input_impedance(ant_port));
        y_rx   = cinv(input_impedance(rx_arm));

        gain_tx_ant = cabs(transmission(tx_arm, ant_port, cadd(y_anti, cadd(y_ant, y_rx))));
        gain_ant_rx = cabs(transmission(ant_port, rx_arm, cadd(y_anti, cadd(y_tx, y_rx))));
        gain_tx_rx  = cabs(transmission(tx_arm, rx_arm, cadd(y_anti, cadd(y_ant, y_rx))));

        for (int i = 0; i < 4; i++)
            solved_gate[i] = gate[i];
        solved = 1'b1;
    endtask

    task automatic update();
        if (!ready)
            return;
        advance($realtime);
        if (gates_moved())
            solve_network();

        gate_ts        = gate[TS];
        gate_rs        = gate[RS];
        loss_tx_ant_db = loss_db(gain_tx_ant);
        loss_ant_rx_db = loss_db(gain_ant_rx);
        iso_tx_rx_db   = loss_db(gain_tx_rx);
        b_ant          = compress(a_tx);
        b_rx           = gain_ant_rx * a_ant;
        b_rx_tx        = gain_tx_rx * a_tx;
    endtask

    // Enable edges reach the level shifters at once; X counts as low.
    always @(EN_TX) begin
        drive(TS,  EN_TX === 1'b1, $realtime);
        drive(TSH, EN_TX !== 1'b1, $realtime);
        update();
    end

    always @(EN_RX) begin
        drive(RS,  EN_RX === 1'b1, $realtime);
        drive(RSH, EN_RX !== 1'b1, $realtime);
        update();
    end

    always @(a_tx or a_ant) update();

    // Power-up in isolate, as the level shifters' VDDL-absent detectors force
    initial begin
        for (int i = 0; i < 4; i++) begin
            gate_from[i]    = (i == TSH || i == RSH) ? VDDH : 0.0;
            gate_target[i]  = gate_from[i];
            gate_since[i]   = 0.0;
            gate_tau[i]     = 1.0;
            next_pending[i] = 1'b0;
            gate[i]         = gate_from[i];
        end
        tx_port  = port_chain(C_PLATE_TX, G_PLATE_TX, R_BLOCK_TX, C_BLOCK_TX);
        ant_port = port_chain(C_PLATE_ANT, G_PLATE_ANT, R_BLOCK_ANT, C_BLOCK_ANT);
        rx_port  = port_chain(C_PLATE_RX, G_PLATE_RX, R_BLOCK_RX, C_BLOCK_RX);
        ready = 1'b1;
        update();
        forever #(STEP_NS) update();
    end

endmodule
