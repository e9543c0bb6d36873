// ------------------------------------------------------------------------------
// leota_model_switching_tb.sv   Long switching record of the model
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module leota_model_switching_tb;

    // ==========================================================================
    // Settings
    // ==========================================================================
    localparam real PERIOD       = 12.5;
    localparam real LAUNCH       = 1.0;
    localparam real SETTLE_NS    = 50.0;
    localparam real LOSS_MAX_DB  = 2.0;
    localparam real ISOLATION_DB = 20.0;
    localparam real BLOCKED_DB   = 10.0;

    // 10 dBm at TX and -10 dBm at ANT, both into 50 ohm
    localparam real A_TX         = 1.0;
    localparam real A_ANT        = 0.1;
    localparam int  SEED         = 2400;
    localparam int  CHANGES      = 400;

    // Samples after each enable edge
    localparam int  SAMPLES      = 4;

    // ==========================================================================
    // Model
    // ==========================================================================
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode = 2'b00;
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

    initial forever #(PERIOD / 2) clk = ~clk;

    // ==========================================================================
    // Record
    // ==========================================================================
    string path;
    int    file;
    int    rows = 0;
    int    failures = 0;
    int    settled = 0;

    task automatic row(input string event_name, input string verdict);
        $fwrite(file, "%0.3f,%b,%b,%b,%0.4f,%0.4f,%0.3f,%0.3f,%0.3f,%0.5f,%0.5f,%0.6f,%s,%s\n",
                $realtime, mode, en_tx, en_rx, gate_ts, gate_rs,
                loss_tx_ant_db, loss_ant_rx_db, iso_tx_rx_db, b_ant, b_rx, b_rx_tx, event_name, verdict);
        rows++;
    endtask

    function automatic string judge();
        string found;
        found = "";
        if (iso_tx_rx_db < ISOLATION_DB)
            found = {found, "isolation;"};
        case ({en_tx, en_rx})
            2'b10: if (loss_tx_ant_db > LOSS_MAX_DB) found = {found, "tx loss;"};
            2'b01: if (loss_ant_rx_db > LOSS_MAX_DB) found = {found, "rx loss;"};
            2'b00: if (loss_tx_ant_db < BLOCKED_DB || loss_ant_rx_db < BLOCKED_DB) found = {found, "blocked path;"};
            default: found = {found, "enables;"};
        endcase
        if (found == "")
            return "ok";
        return {"fail:", found};
    endfunction

    // Transition samples and the settled verdict after every enable edge
    real last_edge = 0.0;
    int  next_sample = SAMPLES + 1;

    function automatic real sample_at(input int index);
        case (index)
            0:       return 2.0;
            1:       return 5.0;
            2:       return 10.0;
            default: return 20.0;
        endcase
    endfunction

    always @(en_tx or en_rx) begin
        row("enable", "");
        last_edge = $realtime;
        next_sample = 0;
    end

    initial forever begin
        #0.5;
        if (next_sample < SAMPLES && $realtime - last_edge >= sample_at(next_sample)) begin
            row("gate", "");
            next_sample++;
        end else if (next_sample == SAMPLES && $realtime - last_edge >= SETTLE_NS) begin
            string verdict;
            verdict = judge();
            settled++;
            if (verdict != "ok")
                failures++;
            row("settled", verdict);
            next_sample++;
        end
    end

    // ==========================================================================
    // Sequence
    // ==========================================================================
    int seed = SEED;

    initial begin
        if (!$value$plusargs("record=%s", path))
            $fatal(1, "no +record=FILE");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "can't write %s", path);
        $fwrite(file, "# Switching record of the timed model (model/leota_model.sv at its default parameters), made by\n");
        $fwrite(file, "# tests/rtl/leota_model_switching_tb.sv with make sweep-model-switching. Seed %0d, %0d MODE changes,\n",
                SEED, CHANGES);
        $fwrite(file, "# TX tone %0.2f V peak and ANT tone %0.2f V peak at 5.8 GHz. Settled rows are judged %0.0f ns after each enable edge.\n",
                A_TX, A_ANT, SETTLE_NS);
        $fwrite(file, "time_ns,mode,en_tx,en_rx,gate_ts_v,gate_rs_v,loss_tx_ant_db,loss_ant_rx_db,iso_tx_rx_db,b_ant_v,b_rx_v,b_rx_tx_v,event,verdict\n");

        repeat (3) @(posedge clk);
        #(LAUNCH);
        rst_n = 1'b1;

        for (int i = 0; i < CHANGES; i++) begin
            int hold;
            @(posedge clk);
            #(LAUNCH);
            mode = $random(seed);
            row("mode", "");
            hold = 1 + ($unsigned($random(seed)) % 12);
            repeat (hold) @(posedge clk);
        end
        repeat (8) @(posedge clk);

        $fwrite(file, "# %0d rows, %0d settled states, %0d outside their limits\n", rows, settled, failures);
        $fclose(file);
        $display("record %s: %0d rows, %0d settled states, %0d outside their limits", path, rows, settled, failures);
        $finish;
    end

endmodule
