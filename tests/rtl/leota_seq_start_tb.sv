// ------------------------------------------------------------------------------
// leota_seq_start_tb.sv   Sequencer enables from every power-up register state
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module leota_seq_start_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] mode = 2'b00;
    logic       en_tx;
    logic       en_rx;
    int         overlaps = 0;
    int         starts = 0;

    leota_seq dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .MODE  (mode),
        .EN_TX (en_tx),
        .EN_RX (en_rx)
    );

    // Both enables high joins all three ports
    always @(en_tx or en_rx)
        if (en_tx === 1'b1 && en_rx === 1'b1) begin
            overlaps++;
            $display("both enables high at %0t ns", $time);
        end

    logic [1:0] registers;
    logic [1:0] sync;

    // Forced values come from module variables, since Icarus refuses a task's own.
    task start_from(input logic [1:0] request);
        mode = request;
        force dut.tx_q = registers[1];
        force dut.rx_q = registers[0];
        force dut.reset_sync = sync;
        #1;
        release dut.tx_q;
        release dut.rx_q;
        release dut.reset_sync;

        // Clock stopped, RST_N high
        #20;
        if (^{en_tx, en_rx} === 1'bx) begin
            overlaps++;
            $display("unknown enable with the clock stopped from tx_q rx_q = %b", registers);
        end

        // Clock restarted with the other mode requested
        repeat (6) begin
            #6.25 clk = 1'b1;
            #6.25 clk = 1'b0;
        end
        mode = ~request;
        repeat (6) begin
            #6.25 clk = 1'b1;
            #6.25 clk = 1'b0;
        end
        starts++;
    endtask

    initial begin
        for (int r = 0; r < 4; r++)
            for (int s = 0; s < 4; s++) begin
                registers = r[1:0];
                sync = s[1:0];
                start_from(2'b01);
            end
        if (overlaps != 0) begin
            $display("seq_start: %0d starts, %0d overlaps", starts, overlaps);
            $fatal(1, "both enables high");
        end
        $display("seq_start: %0d starts, 0 overlaps", starts);
        $finish;
    end

endmodule
