// ------------------------------------------------------------------------------
// leota_seq.sv   Break-before-make enable sequencer
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module leota_seq #(
    parameter int DEAD_CYCLES = 1
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] MODE,
    output logic       EN_TX,
    output logic       EN_RX
);

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Mode decode
    logic request_tx;
    logic request_rx;

    assign request_tx = (MODE == 2'b01);
    assign request_rx = (MODE == 2'b10);

    // Enable registers
    // Each enable is driven only while the other register is low, so any
    // power-up state of the registers gives isolate, TX or RX, never both.
    logic tx_q;
    logic rx_q;

    assign EN_TX = tx_q && !rx_q;
    assign EN_RX = rx_q && !tx_q;

    generate
        if (DEAD_CYCLES == 0) begin : g_direct
            always_ff @(posedge CLK or negedge reset_n)
                if (!reset_n) begin
                    tx_q <= 1'b0;
                    rx_q <= 1'b0;
                end else begin
                    tx_q <= request_tx;
                    rx_q <= request_rx;
                end
        end else begin : g_dead
            localparam int WIDTH = (DEAD_CYCLES > 1) ? $clog2(DEAD_CYCLES) : 1;
            localparam logic [WIDTH-1:0] HOLD = WIDTH'(DEAD_CYCLES - 1);

            // Cycles still to wait with both enables low. An enable only
            // rises from that state, so a request that changes during the
            // dead time is simply decoded again when the count runs out.
            logic [WIDTH-1:0] hold;

            always_ff @(posedge CLK or negedge reset_n)
                if (!reset_n) begin
                    tx_q <= 1'b0;
                    rx_q <= 1'b0;
                    hold <= HOLD;
                end else if (EN_TX || EN_RX) begin
                    tx_q <= EN_TX && request_tx;
                    rx_q <= EN_RX && request_rx;
                    hold <= HOLD;
                end else if (tx_q || rx_q) begin
                    tx_q <= 1'b0;
                    rx_q <= 1'b0;
                    hold <= HOLD;
                end else if (hold != '0) begin
                    hold <= hold - 1'b1;
                end else begin
                    tx_q <= request_tx;
                    rx_q <= request_rx;
                end
        end
    endgenerate

endmodule
