// ------------------------------------------------------------------------------
// model_tb.sv   Reads the model's figures over a mode sequence
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_tb;

    localparam real HALF_PERIOD = 6.25;
    localparam real SMALL_V     = 1e-3;
    localparam real HOLD_NS     = 300.0;
    localparam real CHECK_NS    = 50.0;
    localparam real STEP_NS     = 0.05;
    localparam real STEP_DB     = 0.02;
    localparam real LIMIT_NS    = 20000.0;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b0;
    logic [1:0] MODE  = 2'b00;
    real        a_tx  = SMALL_V;
    real        a_ant = SMALL_V;
    real        b_ant, b_rx, b_rx_tx;
    logic       EN_TX, EN_RX;
    real        gate_ts, gate_rs;
    real        loss_tx_ant_db, loss_ant_rx_db, iso_tx_rx_db;

    leota_model dut (.*);

    always #(HALF_PERIOD) CLK = ~CLK;

    // A gate that never crosses the bias would hold the sequence forever.
    initial begin
        #(LIMIT_NS);
        $fatal(1, "model_tb: the sequence did not end within %.0f ns", LIMIT_NS);
    end

    // ==========================================================================
    // Figures
    // ==========================================================================
    int  state_errors = 0;
    real bbm_ns       = 1e9;
    real settle_ns    = 0.0;
    real tx_loss, tx_iso, rx_loss, rx_iso, off_tx_ant, off_ant_rx, off_iso;

    // Mode change launched 1 ns after a CLK rising edge
    task automatic change(input logic [1:0] mode, output real launch);
        @(posedge CLK);
        #1 MODE = mode;
        launch = $realtime;
    endtask

    // Time after the edge at which the envelope last lay below 90% of its
    // value at the end of the hold
    task automatic hold(input real launch, input bit from_ant);
        real envelope [$];
        real final_value, last_low;
        envelope.delete();
        while ($realtime < launch + HOLD_NS) begin
            envelope.push_back(from_ant ? b_rx : b_ant);
            #(STEP_NS);
        end
        final_value = from_ant ? b_rx : b_ant;
        last_low = 0.0;
        foreach (envelope[i])
            if (envelope[i] < 0.9 * final_value)
                last_low = (i + 1) * STEP_NS;
        if (last_low > settle_ns)
            settle_ns = last_low;
    endtask

    // Series gates crossing the RF bias, outgoing then incoming
    task automatic break_before_make(input bit to_rx);
        real off_time, on_time;
        if (to_rx) begin
            wait (gate_ts < dut.V_BIAS);
            off_time = $realtime;
            wait (gate_rs > dut.V_BIAS);
        end else begin
            wait (gate_rs < dut.V_BIAS);
            off_time = $realtime;
            wait (gate_ts > dut.V_BIAS);
        end
        on_time = $realtime;
        if (on_time - off_time < bbm_ns)
            bbm_ns = on_time - off_time;
    endtask

    task automatic check(input string state, input bit pass);
        if (!pass) begin
            state_errors++;
            $display("state error in %s: loss_tx_ant %.2f dB, loss_ant_rx %.2f dB, iso %.2f dB", state,
                     loss_tx_ant_db, loss_ant_rx_db, iso_tx_rx_db);
        end
    endtask

    // Incident power at which b_ant falls 1 dB below the small-signal line
    function automatic real dbm(input real amplitude);
        return 10.0 * $log10(amplitude * amplitude / (2.0 * 50.0) / 1e-3);
    endfunction

    task automatic compression(output real p1db);
        real gain, level, previous, compressed, previous_compressed;
        a_tx = SMALL_V;
        #(STEP_NS);
        gain = b_ant / a_tx;
        previous = SMALL_V;
        previous_compressed = 0.0;
        p1db = 0.0;
        for (level = 10.0 * SMALL_V; level < 100.0; level = level * 10.0 ** (STEP_DB / 20.0)) begin
            a_tx = level;
            #(STEP_NS);
            compressed = 20.0 * $log10(gain * level / b_ant);
            if (compressed >= 1.0) begin
                p1db = dbm(previous) + (dbm(level) - dbm(previous))
                       * (1.0 - previous_compressed) / (compressed - previous_compressed);
                break;
            end
            previous = level;
            previous_compressed = compressed;
        end
        a_tx = SMALL_V;
    endtask

    // ==========================================================================
    // Sequence: isolate, TX, RX, TX, isolate
    // ==========================================================================
    real launch, p1db;

    initial begin
        #40 @(posedge CLK);
        #1 RST_N = 1'b1;
        repeat (8) @(posedge CLK);
        check("isolate after reset", loss_tx_ant_db >= 10.0 && loss_ant_rx_db >= 10.0 && iso_tx_rx_db >= 20.0);

        change(2'b01, launch);
        fork
            hold(launch, 1'b0);
            #(CHECK_NS) check("TX", loss_tx_ant_db <= 2.0 && iso_tx_rx_db >= 20.0);
        join
        tx_loss = loss_tx_ant_db;
        tx_iso  = iso_tx_rx_db;

        change(2'b10, launch);
        fork
            hold(launch, 1'b1);
            break_before_make(1'b1);
            #(CHECK_NS) check("RX", loss_ant_rx_db <= 2.0 && iso_tx_rx_db >= 20.0);
        join
        rx_loss = loss_ant_rx_db;
        rx_iso  = iso_tx_rx_db;

        change(2'b01, launch);
        fork
            hold(launch, 1'b0);
            break_before_make(1'b0);
            #(CHECK_NS) check("TX after RX", loss_tx_ant_db <= 2.0 && iso_tx_rx_db >= 20.0);
        join

        change(2'b11, launch);
        #(CHECK_NS);
        off_tx_ant = loss_tx_ant_db;
        off_ant_rx = loss_ant_rx_db;
        off_iso    = iso_tx_rx_db;
        check("isolate", loss_tx_ant_db >= 10.0 && loss_ant_rx_db >= 10.0 && iso_tx_rx_db >= 20.0);

        change(2'b01, launch);
        #(HOLD_NS);
        compression(p1db);

        $display("loss_tx_ant_db = %.6f", tx_loss);
        $display("iso_tx_rx_db = %.6f", tx_iso);
        $display("loss_ant_rx_db = %.6f", rx_loss);
        $display("iso_rx_db = %.6f", rx_iso);
        $display("off_tx_ant_db = %.6f", off_tx_ant);
        $display("off_ant_rx_db = %.6f", off_ant_rx);
        $display("iso_off_db = %.6f", off_iso);
        $display("bbm_ns = %.4f", bbm_ns);
        $display("settle_ns = %.4f", settle_ns);
        $display("p1db_in_dbm = %.4f", p1db);
        $display("state_errors = %0d", state_errors);
        $finish;
    end

endmodule
