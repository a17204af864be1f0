// ============================================================================
// counter_tb.sv : self-checking bench of the speed-up counter
// ============================================================================
`timescale 1ns / 1ps

module counter_tb;

    import speedup_model_pkg::*;

    localparam realtime PERIOD        = 125.0;
    localparam int      RANDOM_CYCLES = 20000;
    localparam int      SEED          = 1729;

    logic       CLK    = 1'b0;
    logic       RST_N  = 1'b1;
    logic       RX_EN  = 1'b0;
    logic [5:0] SU_LEN = 6'd40;
    logic       SPEEDUP;

    // values driven on the coming edge
    logic       rst_n_next  = 1'b1;
    logic       rx_en_next  = 1'b0;
    logic [5:0] su_len_next = 6'd40;

    speedup_counter dut (
        .CLK     (CLK),
        .RST_N   (RST_N),
        .RX_EN   (RX_EN),
        .SU_LEN  (SU_LEN),
        .SPEEDUP (SPEEDUP)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    speedup_model model;
    string        case_name;
    int           cycle    = 0;
    int           checks   = 0;
    int           failures = 0;
    int           seed     = SEED;

    // flops forced to their reset values in a partial release
    bit           counting_held    = 1'b0;
    bit           start_held       = 1'b0;
    int           partial_releases = 0;

    // window length watch
    int           high_edges       = 0;
    bit           watch_restart    = 1'b1;
    bit           start_was_held   = 1'b0;
    logic         rx_en_last       = 1'b0;

    // ------------------------------------------------------------------------
    // Stimulus and checking
    // ------------------------------------------------------------------------

    function int unsigned pick(int unsigned range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic check();
        checks++;
        if (SPEEDUP !== model.expected) begin
            failures++;
            $display("MISMATCH cycle=%0d case=%s speedup=%b expected=%b rst_n=%b rx_en=%b su_len=%0d",
                     cycle, case_name, SPEEDUP, model.expected, RST_N, RX_EN, SU_LEN);
        end
    endtask

    // Independently of the model, SPEEDUP must never stay high for more than
    // MAX_WINDOW edges after the last edge that opens a window: the first
    // edge with every flop out of reset, a rising RX_EN, and the edges on
    // which start_q is held high or leaves reset.
    task automatic watch(logic rst_n, logic rx_en);
        bit opens;

        opens = watch_restart || (rx_en && !rx_en_last) || start_held || start_was_held;
        start_was_held = start_held;
        rx_en_last     = rx_en;
        if (!rst_n || counting_held) begin
            high_edges    = 0;
            watch_restart = 1'b1;
            return;
        end
        watch_restart = 1'b0;
        if (opens)
            high_edges = 0;
        high_edges = (SPEEDUP === 1'b1) ? high_edges + 1 : 0;
        if (high_edges == MAX_WINDOW + 1) begin
            failures++;
            $display("LONG_WINDOW cycle=%0d case=%s edges=%0d", cycle, case_name, high_edges);
        end
    endtask

    // The model sees what the flops sample on this edge, and the next values
    // are driven on the same edge through nonblocking assignments, as a
    // flop would drive them.
    task automatic tick();
        logic rst_n;
        logic rx_en;

        @(posedge CLK);
        rst_n = RST_N;
        rx_en = RX_EN;
        model.clock(rst_n && !counting_held, rx_en, SU_LEN);
        if (rst_n && counting_held)
            model.lose_start();
        if (rst_n && start_held)
            model.keep_start();
        RST_N  <= rst_n_next;
        RX_EN  <= rx_en_next;
        SU_LEN <= su_len_next;
        if (!rst_n_next)
            model.assert_reset();
        cycle++;
        #(PERIOD / 4);
        check();
        watch(rst_n, rx_en);
    endtask

    task automatic run(int cycles);
        repeat (cycles)
            tick();
    endtask

    // asynchronous reset, well clear of both clock edges
    task automatic reset_between_edges();
        #(PERIOD / 8);
        RST_N      = 1'b0;
        rst_n_next = 1'b0;
        model.assert_reset();
        watch_restart = 1'b1;
        #(PERIOD / 16);
        check();
    endtask

    task automatic release_between_edges();
        #(PERIOD / 8);
        RST_N      = 1'b1;
        rst_n_next = 1'b1;
    endtask

    // reset held for two edges with the given length, RX_EN low
    task automatic hold_reset(string name, logic [5:0] su_len);
        case_name   = name;
        rst_n_next  = 1'b0;
        rx_en_next  = 1'b0;
        su_len_next = su_len;
        run(2);
    endtask

    task automatic release_reset();
        rst_n_next = 1'b1;
        tick();
    endtask

    // Partial release
    // The release reaches start_q and the other flops the given number of
    // edges apart. Whichever side leaves reset later is forced to its reset
    // values meanwhile, so the force must start while reset still holds.
    task automatic hold_back(bit start_first);
        if (start_first) begin
            force dut.rx_en_q   = 1'b0;
            force dut.remaining = 6'd0;
            force dut.SPEEDUP   = 1'b1;
        end else begin
            force dut.start_q = 1'b1;
        end
        counting_held = start_first;
        start_held    = !start_first;
        partial_releases++;
    endtask

    task automatic let_go();
        release dut.rx_en_q;
        release dut.remaining;
        release dut.SPEEDUP;
        release dut.start_q;
        counting_held = 1'b0;
        start_held    = 1'b0;
    endtask

    task automatic partial_release(bit start_first, int apart);
        hold_back(start_first);
        release_reset();
        run(apart);
        let_go();
    endtask

    task automatic rx_pulse(int high_cycles);
        rx_en_next = 1'b1;
        run(high_cycles);
        rx_en_next = 1'b0;
        tick();
    endtask

    // ------------------------------------------------------------------------
    // Directed cases
    // ------------------------------------------------------------------------

    task automatic length_case(logic [5:0] length);
        hold_reset($sformatf("su_len_%0d", length), length);
        release_reset();
        run(length + 5);
        rx_pulse(1);
        run(length + 5);
        rx_pulse(3);
        run(length / 2);
        rx_pulse(1);
        rx_pulse(1);
        run(length + 5);
        repeat (8) begin
            rx_en_next = !rx_en_next;
            tick();
        end
        rx_en_next = 1'b0;
        run(length + 5);
    endtask

    task automatic directed();
        // windows after reset and after RX_EN
        hold_reset("reset_window", 6'd40);
        release_reset();
        run(50);
        case_name = "rx_window";
        rx_pulse(3);
        run(50);

        // restart inside a running window
        hold_reset("restart", 6'd40);
        release_reset();
        run(20);
        rx_en_next = 1'b1;
        run(30);
        rx_en_next = 1'b0;
        run(5);
        rx_pulse(1);
        run(60);

        // restart sampled on the last edge of a window and one edge later
        hold_reset("restart_at_end", 6'd5);
        release_reset();
        run(3);
        rx_pulse(1);
        run(2);
        rx_pulse(1);
        run(4);
        rx_pulse(1);
        run(10);

        // RX_EN rising during reset and staying high
        hold_reset("rx_during_reset", 6'd40);
        rx_en_next = 1'b1;
        run(3);
        release_reset();
        run(50);
        rx_en_next = 1'b0;
        run(2);
        rx_pulse(2);
        run(50);

        // RX_EN rising on the edge that releases reset
        hold_reset("rx_at_release", 6'd40);
        rx_en_next = 1'b1;
        release_reset();
        run(50);
        rx_en_next = 1'b0;
        run(2);

        // RX_EN rising on the first edge after release
        hold_reset("rx_after_release", 6'd40);
        release_reset();
        rx_en_next = 1'b1;
        run(50);
        rx_en_next = 1'b0;
        run(2);

        // RX_EN edges on consecutive cycles
        hold_reset("rx_consecutive", 6'd10);
        release_reset();
        run(15);
        rx_pulse(1);
        rx_pulse(1);
        run(6);
        rx_pulse(1);
        rx_pulse(1);
        run(15);
        repeat (30) begin
            rx_en_next = !rx_en_next;
            tick();
        end
        rx_en_next = 1'b0;
        run(15);

        // lengths at the ends of the range
        length_case(6'd0);
        length_case(6'd1);
        length_case(6'd48);
        length_case(6'd49);
        length_case(6'd63);

        // SU_LEN is taken when a window starts and kept for its length
        hold_reset("su_len_change", 6'd20);
        release_reset();
        run(5);
        su_len_next = 6'd3;
        run(25);
        su_len_next = 6'd12;
        rx_en_next  = 1'b1;
        tick();
        su_len_next = 6'd30;
        tick();
        rx_en_next  = 1'b0;
        run(20);
        rx_pulse(1);
        run(35);

        // the receive benches' order: SU_LEN 0 at release, then 40 one edge
        // ahead of RX_EN
        hold_reset("receive_order", 6'd0);
        release_reset();
        run(20);
        su_len_next = 6'd40;
        tick();
        rx_en_next = 1'b1;
        run(60);
        rx_en_next = 1'b0;
        run(3);

        // start_q released ahead of the other flops, RX_EN low throughout
        hold_reset("start_first", 6'd40);
        partial_release(1'b1, 1);
        run(60);
        hold_reset("start_first_two", 6'd5);
        partial_release(1'b1, 2);
        run(10);
        rx_pulse(1);
        run(10);
        hold_reset("start_first_empty", 6'd0);
        partial_release(1'b1, 1);
        run(5);
        rx_pulse(1);
        run(3);
        hold_reset("start_first_long", 6'd63);
        partial_release(1'b1, 1);
        run(60);

        // start_q released ahead with RX_EN high through reset, and rising
        // on the edge that releases the other flops
        hold_reset("start_first_rx_high", 6'd12);
        rx_en_next = 1'b1;
        partial_release(1'b1, 1);
        run(20);
        rx_en_next = 1'b0;
        run(3);
        hold_reset("start_first_rx_rise", 6'd12);
        hold_back(1'b1);
        release_reset();
        rx_en_next = 1'b1;
        tick();
        let_go();
        run(20);
        rx_en_next = 1'b0;
        run(3);

        // start_q released after the other flops
        hold_reset("start_last", 6'd40);
        partial_release(1'b0, 1);
        run(60);
        hold_reset("start_last_two", 6'd48);
        partial_release(1'b0, 2);
        run(60);
        hold_reset("start_last_empty", 6'd0);
        partial_release(1'b0, 2);
        run(5);

        // asynchronous reset inside a window, released between edges
        hold_reset("reset_mid_window", 6'd40);
        release_reset();
        run(60);
        rx_pulse(1);
        run(10);
        reset_between_edges();
        run(3);
        release_between_edges();
        run(50);

        // reset asserted and released between the same two edges
        hold_reset("reset_glitch", 6'd8);
        release_reset();
        run(12);
        rx_pulse(1);
        run(3);
        reset_between_edges();
        release_between_edges();
        run(15);
    endtask

    // ------------------------------------------------------------------------
    // Random sequence
    // ------------------------------------------------------------------------

    function logic [5:0] random_length();
        case (pick(11))
            0:       return 6'd0;
            1:       return 6'd1;
            2:       return 6'd2;
            3:       return 6'd40;
            4:       return 6'd48;
            5:       return 6'd49;
            6:       return 6'd63;
            default: return 6'(pick(64));
        endcase
    endfunction

    task automatic random_sequence();
        int unsigned toggle_range = 12;
        int          hold         = -1;
        int          held_edges   = -1;

        case_name = "random";
        for (int step = 0; step < RANDOM_CYCLES; step++) begin
            // RX_EN activity: sparse, moderate or busy
            if (pick(400) == 0)
                case (pick(3))
                    0:       toggle_range = 80;
                    1:       toggle_range = 12;
                    default: toggle_range = 2;
                endcase
            if (pick(toggle_range) == 0)
                rx_en_next = !rx_en_next;
            if (pick(300) == 0)
                su_len_next = random_length();

            tick();

            // occasional resets, on an edge or between edges, and releases
            // on an edge, between edges or partial
            if (held_edges == 0) begin
                let_go();
                held_edges = -1;
            end else if (held_edges > 0) begin
                held_edges--;
            end else if (hold < 0) begin
                if (pick(800) == 0) begin
                    hold = pick(5);
                    if (pick(2) == 0)
                        rst_n_next = 1'b0;
                    else
                        reset_between_edges();
                end
            end else if (hold == 0) begin
                hold = -1;
                case (pick(4))
                    0: rst_n_next = 1'b1;
                    1: release_between_edges();
                    default: begin
                        hold_back(pick(2) == 0);
                        rst_n_next = 1'b1;
                        held_edges = 1 + pick(2);
                    end
                endcase
            end else begin
                hold--;
            end
        end
        rst_n_next = 1'b1;
        rx_en_next = 1'b0;
        run(70);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        model = new();

        // The flops start unknown, so reset them before the first edge and
        // check from there on.
        #(PERIOD / 8);
        RST_N      = 1'b0;
        rst_n_next = 1'b0;
        model.assert_reset();

        directed();
        random_sequence();

        $display("COVER starts=%0d restarts=%0d expiries=%0d resets=%0d recovered=%0d clamped=%0d partial_releases=%0d",
                 model.starts, model.restarts, model.expiries, model.resets,
                 model.recovered, model.clamped, partial_releases);
        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish(0);
    end

endmodule
