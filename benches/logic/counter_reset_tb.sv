// ============================================================================
// counter_reset_tb.sv : unknown-state reset test of the speed-up counter
// ============================================================================
`timescale 1ns / 1ps

module counter_reset_tb;

    localparam realtime PERIOD     = 125.0;
    localparam int      CYCLES     = 4000;
    localparam int      QUIET      = 60;
    localparam int      MAX_WINDOW = 48;
    localparam int      SEED       = 4242;

    // Inputs are known from time zero. The counter's flops carry no
    // initial value, so they hold X until reset reaches them.
    logic       CLK    = 1'b0;
    logic       RST_N  = 1'b1;
    logic       RX_EN  = 1'b0;
    logic [5:0] SU_LEN = 6'd40;
    logic       SPEEDUP;

    speedup_counter dut (
        .CLK     (CLK),
        .RST_N   (RST_N),
        .RX_EN   (RX_EN),
        .SU_LEN  (SU_LEN),
        .SPEEDUP (SPEEDUP)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    int   cycle        = 0;
    int   samples      = 0;
    int   unknown      = 0;
    int   long_windows = 0;
    int   high_edges   = 0;
    logic rx_en_edge   = 1'b0;
    logic rx_en_last   = 1'b0;
    int   seed         = SEED;

    function int unsigned pick(int unsigned range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic sample();
        samples++;
        if ($isunknown(SPEEDUP)) begin
            unknown++;
            $display("UNKNOWN cycle=%0d speedup=%b", cycle, SPEEDUP);
        end
    endtask

    task automatic next_edge();
        @(posedge CLK);
        rx_en_last = rx_en_edge;
        rx_en_edge = RX_EN;
        cycle++;
    endtask

    // SPEEDUP high for more than MAX_WINDOW edges since the release or the
    // last rising RX_EN is a window locked on.
    task automatic watch();
        if (rx_en_edge && !rx_en_last)
            high_edges = 0;
        high_edges = (SPEEDUP === 1'b1) ? high_edges + 1 : 0;
        if (high_edges == MAX_WINDOW + 1) begin
            long_windows++;
            $display("LONG_WINDOW cycle=%0d edges=%0d", cycle, high_edges);
        end
    endtask

    initial begin
        // state before reset, which must still be unknown
        #(PERIOD / 8);
        $display("START speedup=%b", SPEEDUP);

        // reset before the first edge, held for three edges
        #(PERIOD / 8);
        RST_N = 1'b0;
        #(PERIOD / 8);
        sample();
        repeat (3) begin
            next_edge();
            #(PERIOD / 4);
            sample();
        end

        // Released on an edge that start_q takes out of reset one edge ahead
        // of the other flops, so start_q is forced to the value that edge
        // gives it.
        next_edge();
        RST_N <= 1'b1;
        force dut.start_q = 1'b0;
        #(PERIOD / 4);
        release dut.start_q;
        sample();

        // RX_EN low, so the reset window must close by itself
        repeat (QUIET) begin
            next_edge();
            #(PERIOD / 4);
            sample();
            watch();
        end

        // random inputs
        repeat (CYCLES) begin
            next_edge();
            if (pick(4) == 0)
                RX_EN <= !RX_EN;
            if (pick(50) == 0)
                SU_LEN <= 6'(pick(64));
            #(PERIOD / 4);
            sample();
            watch();
        end

        $display("RESULT samples=%0d unknown_outputs=%0d long_windows=%0d",
                 samples, unknown, long_windows);
        $finish(0);
    end

endmodule
