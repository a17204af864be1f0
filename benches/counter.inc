* ============================================================================
* counter.inc : speed-up counter in Icarus, with its bridges
* ============================================================================

* XSPICE devices cut trtol from 7 to 1 by default, which makes the 900 MHz
* transient several times slower; the counter's events are on 8 MHz edges,
* so the analog default is kept.
.option xtrtol=7

* The input bridge has one threshold at VDD/2. With a band between two
* thresholds the clock passes through x, and 0-x-1 counts as two edges.
AIN      [clk rst_n rx_en len5 len4 len3 len2 len1 len0]
+        [d_clk d_rst_n d_rx_en d_len5 d_len4 d_len3 d_len2 d_len1 d_len0] bridge_in
.model   bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
* The output delay is half a 25 ps step off the 1 ns default. With the
* default, an output edge falls exactly 80 steps after the clock's threshold
* crossing, a time point lands within 1e-22 s of the bridge's breakpoint,
* and the transient stops with a too-small step.
ACOUNT   [d_clk d_rst_n d_rx_en d_len5 d_len4 d_len3 d_len2 d_len1 d_len0] [d_speedup] counter
.model   counter d_cosim(delay=1.0125n simulation="ivlng" sim_args=["$ROOT/build/speedup_counter.vvp"])

* Output cell
* The co-simulated counter writes no output at the operating point, where
* its bridge sits low, so the reset state is taken from the kit's or2b cell
* with B_N on RST_N. While reset is asserted it holds SPEEDUP high, as the
* asynchronous set of the counter's output flop does, and after release it
* passes the counter's output with a gate delay. A set flop (dfstp) behind
* the bridge would resample the registered output and move every window by
* a clock period.
AOUT     [d_speedup] [speedup_bridge] bridge_out
.model   bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
XSUCELL  speedup_bridge rst_n 0 0 vdd vdd speedup_cell sky130_fd_sc_hd__or2b_2
