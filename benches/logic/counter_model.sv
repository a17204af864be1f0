// ============================================================================
// counter_model.sv : reference model of the speed-up window
// ============================================================================

`timescale 1ns / 1ps

package speedup_model_pkg;

    // longest window, in cycles
    localparam int MAX_WINDOW = 48;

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
        int     recovered;
        int     clamped;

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
            recovered     = 0;
            clamped       = 0;
        endfunction

        // Reset takes effect at once and empties the window, and the window
        // that follows it waits for the first edge that sees RST_N high.
        function void assert_reset();
            if (!in_reset)
                resets++;
            in_reset      = 1'b1;
            start_pending = 1'b1;
            expected      = 1'b1;
            window_end    = edges;
        endfunction

        // Partial release
        // The flop that marks the first edge after reset can leave reset one
        // edge before or after the others. Released first, it takes its edge
        // while the rest are held, and the start it marks is lost. Released
        // last, it still marks a start on the edge after.
        function void lose_start();
            start_pending = 1'b0;
        endfunction

        function void keep_start();
            start_pending = 1'b1;
        endfunction

        // One rising edge of CLK, with the inputs that edge samples
        function void clock(bit rst_n, bit rx_en, int unsigned su_len);
            bit rising;
            bit was_high;
            bit stale;

            edges++;
            if (!rst_n) begin
                assert_reset();
                rx_en_seen = rx_en;
                return;
            end
            in_reset = 1'b0;

            // A high output whose window has already closed starts a new one.
            rising   = rx_en && !rx_en_seen;
            was_high = expected;
            stale    = was_high && edges > window_end;
            if (start_pending || rising || stale) begin
                if (stale && !start_pending && !rising)
                    recovered++;
                else if (was_high && !start_pending)
                    restarts++;
                if (su_len > MAX_WINDOW)
                    clamped++;
                starts++;
                window_end = edges + ((su_len > MAX_WINDOW) ? MAX_WINDOW : su_len);
            end
            start_pending = 1'b0;
            rx_en_seen    = rx_en;

            expected = (edges < window_end);
            if (was_high && !expected)
                expiries++;
        endfunction

    endclass

endpackage
