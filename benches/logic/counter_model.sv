// ============================================================================
// counter_model.sv : reference model of the speed-up window
// ============================================================================

`timescale 1ns / 1ps

package speedup_model_pkg;

    // The window is kept as the edge number at which it closes. A start seen
    // at edge n with length L keeps SPEEDUP high after edges n to n+L-1.
    class speedup_model;

        longint edges;
        longint window_end;
        bit     start_pending;
        bit     rx_en_seen;
        bit     in_reset;
        bit     expected;

        // activity counts
        int     starts;
        int     restarts;
        int     expiries;
        int     resets;

        function new();
            edges         = 0;
            window_end    = 0;
            start_pending = 1'b1;
            rx_en_seen    = 1'b0;
            in_reset      = 1'b0;
            expected      = 1'b1;
            starts        = 0;
            restarts      = 0;
            expiries      = 0;
            resets        = 0;
        endfunction

        // Reset takes effect at once, and the window that follows it waits
        // for the first edge that sees RST_N high.
        function void assert_reset();
            if (!in_reset)
                resets++;
            in_reset      = 1'b1;
            start_pending = 1'b1;
            expected      = 1'b1;
        endfunction

        // One rising edge of CLK, with the inputs that edge samples
        function void clock(bit rst_n, bit rx_en, int unsigned su_len);
            bit rising;
            bit was_high;

            edges++;
            if (!rst_n) begin
                assert_reset();
                rx_en_seen = rx_en;
                return;
            end
            in_reset = 1'b0;

            rising   = rx_en && !rx_en_seen;
            was_high = expected;
            if (start_pending || rising) begin
                if (was_high && !start_pending)
                    restarts++;
                starts++;
                window_end = edges + su_len;
            end
            start_pending = 1'b0;
            rx_en_seen    = rx_en;

            expected = (edges < window_end);
            if (was_high && !expected)
                expiries++;
        endfunction

    endclass

endpackage
