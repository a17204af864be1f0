* ============================================================================
* receive.inc : supply, LO, clock and speed-up counter for receive benches
* ============================================================================

* supply
VDD      vdd 0 {vdd}

.include benches/lo.inc

* bench clock, 8 MHz with 200 ps edges; reset released at 0.51 us
* RX_EN changes 10 ns after a rising clock edge so that it is synchronous
VCLK     clk 0 pulse(0 {vdd} 0 200p 200p {62.5n-200p} 125n)
VRST     rst_n 0 pwl(0 0 0.51u 0 {0.51u+200p} {vdd})
VRX      rx_en 0 pwl(0 0 {rx_start+10n} 0 {rx_start+10n+200p} {vdd})

* SU_LEN = 40 (5 us at 8 MHz), MSB first
VLENH    len_high 0 {vdd}
VLENL    len_low  0 0

* XSPICE devices cut trtol from 7 to 1 by default, which makes the 900 MHz
* transient several times slower; the counter's events are on 8 MHz edges,
* so the analog default is kept.
.option xtrtol=7

* speed-up counter in Icarus
* The input bridge has one threshold at VDD/2. With a band between two
* thresholds the clock passes through x, and 0-x-1 counts as two edges.
AIN      [clk rst_n rx_en len_high len_low len_high len_low len_low len_low]
+        [d_clk d_rst_n d_rx_en d_len5 d_len4 d_len3 d_len2 d_len1 d_len0] bridge_in
.model   bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
ACOUNT   [d_clk d_rst_n d_rx_en d_len5 d_len4 d_len3 d_len2 d_len1 d_len0] [d_speedup] counter
.model   counter d_cosim(simulation="ivlng" sim_args=["$ROOT/build/speedup_counter.vvp"])
AOUT     [d_speedup] [speedup_bridge] bridge_out
.model   bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* The co-simulated counter gives no output at the operating point, where
* its bridge sits low with S1 and S2 open and the inputs reach DC only
* through 12 and 6.7 Mohm. SPEEDUP is held at its reset value until the
* counter has set it from reset (a few ns), so the operating point is the
* reset state.
VHOLD    speedup_hold 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
BSU      speedup_cell 0 v = max(v(speedup_bridge), v(speedup_hold))
