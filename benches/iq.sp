* iq : quadrature receiver without the carrier, gain and phase of each path
* ============================================================================
* iq.sp : gain of the I and Q paths, their imbalance and phase error
* ============================================================================

.include cells/bias.spice
.include cells/rfbias.spice
.include cells/mixer.spice
.include cells/opamp_ln.spice
.include cells/opamp.spice
.include cells/servo.spice
.include cells/swdrv.spice
.include cells/stage1.spice
.include cells/stage2.spice
.include cells/channel.spice
.include cells/rxfront.spice
.include cells/opamp_fd.spice
.include cells/bessel.spice
.include cells/receiver.spice

* With no carrier there is nothing to settle, so SU_LEN stays zero: the
* window is the counter's reset state and ends on the first clock edge
* after reset (0.375 us). Receive starts, and the tone with it, on the next
* clock edge and a whole LO period. The fit takes the tone period that ends
* 2.75 us later.
.param rx_start    = 0.5u
.param su_len      = 0
.param tone_on     = {rx_start}
.param tone        = 3.162m
.param tone_offset = 500k
.param fit_end     = {rx_start + 2.75u}
.param run_end     = {fit_end + 50n}

.include benches/receive.inc

* tag tone, 50 ohm, AC-coupled
VTONE    rf_src 0 sin(0 {tone} {lo_frequency+tone_offset} {tone_on})
RRF      rf_src rf_cpl 50
CRF      rf_cpl rf 1u

* LO, SPEEDUP and IBIAS
RLOIP    loip_src loip 50
RLOQP    loqp_src loqp 50
RLOIN    loin_src loin 50
RLOQN    loqn_src loqn 50
IBIAS    ibias 0 10u
RIB      ibias 0 10meg

* receiver, each path loaded by the next stage's input
XRX      rf loip loin loqp loqn ioutp ioutn qoutp qoutn speedup_cell ibias vdd 0
+        receiver
CLIP     ioutp 0 1p
CLIN     ioutn 0 1p
CLQP     qoutp 0 1p
CLQN     qoutn 0 1p

* stimulus for the measurement
.csparam stimulus_tone = {tone}
.csparam stimulus_tone_offset = {tone_offset}
.csparam stimulus_tone_on = {tone_on}
.csparam stimulus_fit_end = {fit_end}
.csparam run_end = {run_end}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo tone $&stimulus_tone > stimulus.txt
echo tone_offset $&stimulus_tone_offset >> stimulus.txt
echo tone_on $&stimulus_tone_on >> stimulus.txt
echo fit_end $&stimulus_fit_end >> stimulus.txt
save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(xrx.xfront.su) v(vdd)
* the conversion bench's step limit
tran 2n $&run_end 0 25p

* speed-up line's closing edge, with both paths' switches on it
let su_high = 0.9 * v(vdd)[0]
let su_low  = 0.1 * v(vdd)[0]
meas tran su_fall_s trig v(xrx.xfront.su) val=$&su_high fall=1 targ v(xrx.xfront.su) val=$&su_low fall=1
let su_fall_ns = su_fall_s * 1e9
print su_fall_ns

linearize v(ioutp) v(ioutn) v(qoutp) v(qoutn)
wrdata iq.txt v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.endc
.end
