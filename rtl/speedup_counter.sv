// ============================================================================
// speedup_counter.sv : speed-up window for the receive amplifier
// ============================================================================
`timescale 1ns / 1ps

module speedup_counter (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       RX_EN,
    input  logic [5:0] SU_LEN,
    output logic       SPEEDUP
);

    // 48 cycles is 6 us at 8 MHz, the longest window that still ends
    // before the 8 us settling instant.
    localparam logic [5:0] MAX_LEN = 6'd48;

    logic       rx_en_q;
    logic       start_q;
    logic [5:0] remaining;

    // Window length
    logic [5:0] length;
    assign length = (SU_LEN > MAX_LEN) ? MAX_LEN : SU_LEN;

    // Window start
    // The first edge after reset and the edge that samples a rising RX_EN
    // both reload the count, so a new edge restarts a running window.
    // SPEEDUP high with nothing left to count is the state reset leaves, and
    // it loads as well. A release that clears start_q an edge before the other
    // flops then still opens one window instead of holding SPEEDUP high.
    logic load;
    assign load = start_q || (RX_EN && !rx_en_q) || (SPEEDUP && remaining == 6'd0);

    // SPEEDUP comes straight from a flop that reset sets, so the switch
    // drivers never see a decode glitch while the count steps down.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            rx_en_q   <= 1'b0;
            start_q   <= 1'b1;
            remaining <= 6'd0;
            SPEEDUP   <= 1'b1;
        end else begin
            rx_en_q <= RX_EN;
            start_q <= 1'b0;
            if (load) begin
                remaining <= length;
                SPEEDUP   <= (length != 6'd0);
            end else if (remaining != 6'd0) begin
                remaining <= remaining - 6'd1;
                SPEEDUP   <= (remaining > 6'd1);
            end
        end
    end

endmodule
