* ============================================================================
* receive.inc : supply, LO, clock and speed-up counter for receive benches
* ============================================================================

* supply
VDD      vdd 0 {vdd}

.include benches/lo.inc

* bench clock, 8 MHz with 200 ps edges; reset released at 0.26 us
* RX_EN changes 10 ns after a rising clock edge so that it is synchronous
VCLK     clk 0 pulse(0 {vdd} 0 200p 200p {62.5n-200p} 125n)
VRST     rst_n 0 pwl(0 0 0.26u 0 {0.26u+200p} {vdd})
VRX      rx_en 0 pwl(0 0 {rx_start+10n} 0 {rx_start+10n+200p} {vdd})

* SU_LEN, MSB first, as a reader writes it: 0 when reset is released, so the
* first clock edge closes the window and the receive phase starts from idle,
* then the deck's su_len (40 gives 5 us at 8 MHz) 60 ns before RX_EN.
.param len_step = {rx_start - 50n}
.param len5 = {floor(su_len / 32)}
.param len4 = {floor(su_len / 16) - 2 * floor(su_len / 32)}
.param len3 = {floor(su_len / 8) - 2 * floor(su_len / 16)}
.param len2 = {floor(su_len / 4) - 2 * floor(su_len / 8)}
.param len1 = {floor(su_len / 2) - 2 * floor(su_len / 4)}
.param len0 = {su_len - 2 * floor(su_len / 2)}
VLEN5    len5 0 pwl(0 0 {len_step} 0 {len_step+200p} {vdd*len5})
VLEN4    len4 0 pwl(0 0 {len_step} 0 {len_step+200p} {vdd*len4})
VLEN3    len3 0 pwl(0 0 {len_step} 0 {len_step+200p} {vdd*len3})
VLEN2    len2 0 pwl(0 0 {len_step} 0 {len_step+200p} {vdd*len2})
VLEN1    len1 0 pwl(0 0 {len_step} 0 {len_step+200p} {vdd*len1})
VLEN0    len0 0 pwl(0 0 {len_step} 0 {len_step+200p} {vdd*len0})

.include benches/counter.inc
