// ------------------------------------------------------------------------------
// leota_seq_tb.sv   Self-checking sequencer bench around the model
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module leota_seq_tb;

    // ==========================================================================
    // Reference
    // ==========================================================================
    // Enable timing of architecture Sections 3.4 and 5: the outgoing enable
    // falls at the first CLK edge after MODE changes, the incoming one rises
    // DEAD_CYCLES edges later, and from settled isolate it rises at the first
    // edge. RST_N clears at once and is released through two stages, so an
    // enable can rise at the third edge after RST_N goes high.
    localparam real PERIOD         = 12.5;
    localparam real LAUNCH         = 1.0;
    localparam real SAMPLE         = 0.5;
    localparam int  DEAD_CYCLES    = 1;
    localparam int  SYNC_STAGES    = 2;

    // States after settling
    localparam real SETTLE_NS      = 50.0;
    localparam real LOSS_MAX_DB    = 2.0;
    localparam real ISOLATION_DB   = 20.0;
    localparam real BLOCKED_DB     = 10.0;
    localparam real GATE_ON_V      = 2.7;
    localparam real GATE_OFF_V     = 0.3;

    // The model does not bring out the RF node bias, so series gates are
    // compared with its lowest value, 0.42 of VDDH at 3.0 V. That places the
    // outgoing fall late and the incoming rise early, so the interval is short.
    localparam real GATE_BIAS_V    = 1.26;
    localparam real BBM_MIN_NS     = 1.0;

    // Stimulus, both tones far below compression
    localparam real A_TX           = 0.1;
    localparam real A_ANT          = 0.05;
    localparam int  SEED           = 5800;
    localparam int  RANDOM_CHANGES = 120;
    localparam int  HOLD_CYCLES    = 6;
    localparam int  MESSAGES       = 40;

    typedef enum logic [1:0] {ISOLATE = 2'd0, TX = 2'd1, RX = 2'd2, UNKNOWN = 2'd3} state_t;

    // ==========================================================================
    // Model
    // ==========================================================================
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] mode = 2'b01;
    real        a_tx = A_TX;
    real        a_ant = A_ANT;
    real        b_ant, b_rx, b_rx_tx;
    logic       en_tx, en_rx;
    real        gate_ts, gate_rs;
    real        loss_tx_ant_db, loss_ant_rx_db, iso_tx_rx_db;

    leota_model model (
        .CLK            (clk),
        .RST_N          (rst_n),
        .MODE           (mode),
        .a_tx           (a_tx),
        .a_ant          (a_ant),
        .b_ant          (b_ant),
        .b_rx           (b_rx),
        .b_rx_tx        (b_rx_tx),
        .EN_TX          (en_tx),
        .EN_RX          (en_rx),
        .gate_ts        (gate_ts),
        .gate_rs        (gate_rs),
        .loss_tx_ant_db (loss_tx_ant_db),
        .loss_ant_rx_db (loss_ant_rx_db),
        .iso_tx_rx_db   (iso_tx_rx_db)
    );

    // ==========================================================================
    // Clock
    // ==========================================================================
    // The clock can be stopped low, for starts with no clock.
    bit clock_on = 1'b0;

    initial forever begin
        #(PERIOD / 2);
        clk = clock_on ? ~clk : 1'b0;
    end

    // ==========================================================================
    // Failures
    // ==========================================================================
    int failures = 0;
    int unknown_samples = 0;
    logic [11:0] unknown_seen = '0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MESSAGES)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    function automatic state_t state_of(input logic tx, input logic rx);
        case ({tx, rx})
            2'b00:   return ISOLATE;
            2'b10:   return TX;
            2'b01:   return RX;
            default: return UNKNOWN;
        endcase
    endfunction

    function automatic state_t requested(input logic [1:0] value);
        case (value)
            2'b01:   return TX;
            2'b10:   return RX;
            default: return ISOLATE;
        endcase
    endfunction

    function automatic string name_of(input state_t state);
        case (state)
            ISOLATE: return "isolate";
            TX:      return "TX";
            RX:      return "RX";
            default: return "unknown";
        endcase
    endfunction

    // ==========================================================================
    // Cycle reference of the enables
    // ==========================================================================
    // The reference runs from the first reset on, and stops while register
    // states are forced.
    bit     armed = 1'b0;
    bit     reset_seen = 1'b0;
    state_t expected = ISOLATE;
    int     since_drop = 0;
    int     sync_edges = 0;
    int     edges_checked = 0;
    int     edges_since_request = 0;
    state_t sampled = UNKNOWN;
    bit     log_latency = 1'b0;

    always @(negedge rst_n) begin
        armed      = 1'b1;
        expected   = ISOLATE;
        since_drop = 0;
        sync_edges = 0;
    end

    always @(posedge clk) begin
        if (!rst_n) begin
            sync_edges = 0;
        end else if (sync_edges < SYNC_STAGES) begin
            sync_edges++;
        end else if (expected != ISOLATE) begin
            if (requested(mode) != expected) begin
                expected   = ISOLATE;
                since_drop = 0;
            end
        end else begin
            if (since_drop < DEAD_CYCLES)
                since_drop++;
            if (since_drop >= DEAD_CYCLES)
                expected = requested(mode);
        end

        #(SAMPLE);
        if (armed) begin
            edges_checked++;
            if (state_of(en_tx, en_rx) != expected)
                fail($sformatf("enables %b%b give %s, reference %s (MODE %b)",
                               en_tx, en_rx, name_of(state_of(en_tx, en_rx)), name_of(expected), mode));
        end

        // Latency log of the directed changes
        edges_since_request++;
        if (state_of(en_tx, en_rx) != sampled) begin
            sampled = state_of(en_tx, en_rx);
            if (log_latency)
                $display("latency: MODE %b gives %s at edge %0d", mode, name_of(sampled), edges_since_request);
        end
    end

    // Asynchronous clear
    always @(negedge rst_n) begin
        #0.2;
        if (en_tx !== 1'b0 || en_rx !== 1'b0)
            fail($sformatf("enables %b%b 0.2 ns after RST_N fell", en_tx, en_rx));
    end

    // ==========================================================================
    // Overlap and dead time
    // ==========================================================================
    real  last_fall = -1.0e9;
    logic tx_before = 1'b0;
    logic rx_before = 1'b0;
    int   rises = 0;

    always @(en_tx or en_rx) begin
        if (en_tx === 1'b1 && en_rx === 1'b1)
            fail("both enables high");
        if ((tx_before === 1'b1 && en_tx !== 1'b1) || (rx_before === 1'b1 && en_rx !== 1'b1))
            last_fall = $realtime;
        if ((tx_before !== 1'b1 && en_tx === 1'b1) || (rx_before !== 1'b1 && en_rx === 1'b1)) begin
            rises++;
            if ($realtime - last_fall < DEAD_CYCLES * PERIOD - 0.001)
                fail($sformatf("enable rose %0.3f ns after the last fall, dead time %0.1f ns",
                               $realtime - last_fall, DEAD_CYCLES * PERIOD));
        end
        tx_before = en_tx;
        rx_before = en_rx;
    end

    // ==========================================================================
    // Break-before-make at the model's series gates
    // ==========================================================================
    bit  ts_high = 1'b0;
    bit  rs_high = 1'b0;
    real ts_fell = -1.0e9;
    real rs_fell = -1.0e9;
    int  gate_rises = 0;
    real shortest_bbm = 1.0e9;

    always @(gate_ts) begin
        if (ts_high && gate_ts < GATE_BIAS_V) begin
            ts_high = 1'b0;
            ts_fell = $realtime;
        end else if (!ts_high && gate_ts >= GATE_BIAS_V) begin
            ts_high = 1'b1;
            gate_rises++;
            if (rs_high) begin
                fail("gate_ts rose above the bias with gate_rs still above it");
                shortest_bbm = 0.0;
            end else begin
                if ($realtime - rs_fell < BBM_MIN_NS)
                    fail($sformatf("gate_ts rose %0.3f ns after gate_rs fell", $realtime - rs_fell));
                if ($realtime - rs_fell < shortest_bbm)
                    shortest_bbm = $realtime - rs_fell;
            end
        end
    end

    always @(gate_rs) begin
        if (rs_high && gate_rs < GATE_BIAS_V) begin
            rs_high = 1'b0;
            rs_fell = $realtime;
        end else if (!rs_high && gate_rs >= GATE_BIAS_V) begin
            rs_high = 1'b1;
            gate_rises++;
            if (ts_high) begin
                fail("gate_rs rose above the bias with gate_ts still above it");
                shortest_bbm = 0.0;
            end else begin
                if ($realtime - ts_fell < BBM_MIN_NS)
                    fail($sformatf("gate_rs rose %0.3f ns after gate_ts fell", $realtime - ts_fell));
                if ($realtime - ts_fell < shortest_bbm)
                    shortest_bbm = $realtime - ts_fell;
            end
        end
    end

    // ==========================================================================
    // Settled state of the model
    // ==========================================================================
    real    last_change = 0.0;
    bit     settled_done = 1'b1;
    state_t last_settled = UNKNOWN;
    int     settled_checks = 0;
    int     transitions [3][3];

    always @(en_tx or en_rx) begin
        last_change  = $realtime;
        settled_done = 1'b0;
    end

    function automatic real amplitude_db(input real ratio);
        return (ratio > 0.0) ? 20.0 * $log10(ratio) : -1.0e3;
    endfunction

    task automatic check_settled();
        state_t state;
        real    tx_ant_db, ant_rx_db, tx_rx_db;

        state = state_of(en_tx, en_rx);
        if (state == UNKNOWN)
            return;
        settled_checks++;
        if (last_settled != UNKNOWN)
            transitions[last_settled][state]++;
        last_settled = state;

        // Tone gains from the amplitudes, beside the model's own figures
        tx_ant_db = amplitude_db(b_ant / a_tx);
        ant_rx_db = amplitude_db(b_rx / a_ant);
        tx_rx_db  = amplitude_db(b_rx_tx / a_tx);

        if (iso_tx_rx_db < ISOLATION_DB || -tx_rx_db < ISOLATION_DB)
            fail($sformatf("%s: isolation %0.2f dB, tone %0.2f dB", name_of(state), iso_tx_rx_db, -tx_rx_db));

        case (state)
            TX: begin
                if (loss_tx_ant_db > LOSS_MAX_DB || -tx_ant_db > LOSS_MAX_DB)
                    fail($sformatf("TX: loss %0.2f dB, tone %0.2f dB", loss_tx_ant_db, -tx_ant_db));
                if (gate_ts < GATE_ON_V || gate_rs > GATE_OFF_V)
                    fail($sformatf("TX: gates %0.3f V and %0.3f V", gate_ts, gate_rs));
            end
            RX: begin
                if (loss_ant_rx_db > LOSS_MAX_DB || -ant_rx_db > LOSS_MAX_DB)
                    fail($sformatf("RX: loss %0.2f dB, tone %0.2f dB", loss_ant_rx_db, -ant_rx_db));
                if (gate_rs < GATE_ON_V || gate_ts > GATE_OFF_V)
                    fail($sformatf("RX: gates %0.3f V and %0.3f V", gate_ts, gate_rs));
            end
            ISOLATE: begin
                if (loss_tx_ant_db < BLOCKED_DB || -tx_ant_db < BLOCKED_DB
                        || loss_ant_rx_db < BLOCKED_DB || -ant_rx_db < BLOCKED_DB)
                    fail($sformatf("isolate: series paths %0.2f dB and %0.2f dB down, tones %0.2f dB and %0.2f dB",
                                   loss_tx_ant_db, loss_ant_rx_db, -tx_ant_db, -ant_rx_db));
                if (gate_ts > GATE_OFF_V || gate_rs > GATE_OFF_V)
                    fail($sformatf("isolate: gates %0.3f V and %0.3f V", gate_ts, gate_rs));
            end
            default: ;
        endcase
    endtask

    initial forever begin
        #1;
        if (reset_seen && !settled_done && $realtime - last_change >= SETTLE_NS) begin
            settled_done = 1'b1;
            check_settled();
        end
    end

    // ==========================================================================
    // Unknown outputs
    // ==========================================================================
    // Every output of the sequencer and of the model, from the first reset on
    function automatic bit bad_real(input real value);
        return value != value || value > 1.0e300 || value < -1.0e300;
    endfunction

    task automatic check_known();
        logic [11:0] unknown;
        unknown = {^model.u_seq.EN_TX === 1'bx, ^model.u_seq.EN_RX === 1'bx,
                   ^en_tx === 1'bx, ^en_rx === 1'bx,
                   bad_real(b_ant), bad_real(b_rx), bad_real(b_rx_tx),
                   bad_real(gate_ts), bad_real(gate_rs),
                   bad_real(loss_tx_ant_db), bad_real(loss_ant_rx_db), bad_real(iso_tx_rx_db)};
        if (unknown != '0) begin
            unknown_samples++;
            if (unknown_samples <= MESSAGES)
                $display("UNKNOWN at %0.3f ns: outputs %b", $realtime, unknown);
        end
        unknown_seen |= unknown;
    endtask

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        #(SAMPLE);
        check_known();
    end

    always @(posedge clk or negedge clk) begin
        #(SAMPLE);
        if (reset_seen)
            check_known();
    end

    // ==========================================================================
    // Stimulus
    // ==========================================================================
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // MODE, launched after the given number of edges
    task automatic request(input logic [1:0] value, input int after);
        edges(after);
        #(LAUNCH);
        mode = value;
        edges_since_request = 0;
    endtask

    // RST_N low for the given edges, released after an edge
    task automatic reset_for(input int count);
        rst_n = 1'b0;
        edges(count);
        #(LAUNCH);
        rst_n = 1'b1;
    endtask

    // Register state forced with the clock stopped, then MODE requested
    logic [1:0] registers;
    logic [1:0] sync;

    task automatic start_from(input logic [1:0] first, input logic [1:0] second);
        request(2'b00, 1);
        edges(HOLD_CYCLES);
        armed = 1'b0;
        clock_on = 1'b0;
        #(PERIOD);
        mode = first;
        force model.u_seq.tx_q = registers[1];
        force model.u_seq.rx_q = registers[0];
        force model.u_seq.reset_sync = sync;
        #1;
        release model.u_seq.tx_q;
        release model.u_seq.rx_q;
        release model.u_seq.reset_sync;

        #20;
        if (^{en_tx, en_rx} === 1'bx)
            fail($sformatf("unknown enable with the clock stopped from tx_q rx_q %b", registers));
        clock_on = 1'b1;

        edges(HOLD_CYCLES);
        if (state_of(en_tx, en_rx) != requested(first))
            fail($sformatf("start from %b %b: %s, not %s", registers, sync,
                           name_of(state_of(en_tx, en_rx)), name_of(requested(first))));
        request(second, 0);
        edges(HOLD_CYCLES);
        if (state_of(en_tx, en_rx) != requested(second))
            fail($sformatf("start from %b %b, then %s: %s", registers, sync,
                           name_of(requested(second)), name_of(state_of(en_tx, en_rx))));
    endtask

    int seed = SEED;
    int random_resets = 0;

    initial begin
        // Power-up with every register unknown and the clock stopped
        clock_on = 1'b0;
        #20;
        rst_n = 1'b0;
        #20;
        clock_on = 1'b1;
        reset_for(3);
        request(2'b01, 0);
        edges(HOLD_CYCLES);

        // Every ordered pair of MODE values
        log_latency = 1'b1;
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                if (from != to) begin
                    request(from[1:0], 0);
                    request(to[1:0], HOLD_CYCLES);
                    edges(HOLD_CYCLES);
                end

        log_latency = 1'b0;

        // MODE changed again in the dead time
        request(2'b01, 0);
        request(2'b10, HOLD_CYCLES);
        request(2'b01, 1);
        request(2'b10, HOLD_CYCLES);
        request(2'b00, 1);
        request(2'b01, HOLD_CYCLES);
        request(2'b11, 1);
        request(2'b10, 1);
        edges(HOLD_CYCLES);

        // Reset while a change waits for its edge
        request(2'b01, 0);
        request(2'b10, HOLD_CYCLES);
        #5;
        reset_for(3);
        request(2'b10, 0);
        edges(HOLD_CYCLES);

        // Reset in the dead time
        request(2'b01, 0);
        edges(HOLD_CYCLES);
        @(posedge clk);
        #4;
        reset_for(2);
        edges(HOLD_CYCLES);

        // Reset while the incoming gate rises
        request(2'b10, 0);
        edges(HOLD_CYCLES);
        request(2'b01, 0);
        edges(2);
        #3;
        reset_for(1);
        edges(HOLD_CYCLES);

        // Start from every register state
        for (int r = 0; r < 4; r++)
            for (int s = 0; s < 4; s++) begin
                registers = r[1:0];
                sync = s[1:0];
                if (s[0])
                    start_from(2'b10, 2'b01);
                else
                    start_from(2'b01, 2'b10);
            end
        reset_for(2);

        // Seeded random sequence, short holds in the dead time and long ones settled
        for (int i = 0; i < RANDOM_CHANGES; i++) begin
            logic [1:0] value;
            int         hold;
            value = $random(seed);
            hold  = ($random(seed) & 1) ? 1 + ($unsigned($random(seed)) % 3)
                                        : 6 + ($unsigned($random(seed)) % 3);
            request(value, 0);
            if ($unsigned($random(seed)) % 25 == 0) begin
                #($unsigned($random(seed)) % 9 + 1);
                random_resets++;
                reset_for(1 + $unsigned($random(seed)) % 3);
            end
            edges(hold);
        end
        edges(HOLD_CYCLES);

        // Every settled state reached from each of the others
        for (int from = 0; from < 3; from++)
            for (int to = 0; to < 3; to++)
                if (from != to && transitions[from][to] == 0)
                    fail($sformatf("no settled change from %s to %s",
                                   name_of(state_t'(from)), name_of(state_t'(to))));
        if (edges_checked == 0 || settled_checks == 0 || gate_rises == 0)
            fail("a check never ran");

        $display("checked %0d edges, %0d enable rises, %0d series gate rises, %0d settled states, %0d random resets",
                 edges_checked, rises, gate_rises, settled_checks, random_resets);
        $display("shortest series-gate break-before-make %0.3f ns", shortest_bbm);
        $display("unknown output samples %0d, outputs %b", unknown_samples, unknown_seen);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
