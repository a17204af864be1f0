* conversion : quadrature receiver, clear and under the carrier
* ============================================================================
* conversion.sp : conversion gain, gain drop and settling of both paths
* ============================================================================
* The receiver takes the tone alone before receive start, then the -5 dBm
* carrier at I's worst phase, then the tone again after the speed-up
* window, in one transient. Each path's clear and loaded gains come from
* that path.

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
.include benches/bessel_load.inc

* The reset's window ends on the first clock edge after release (0.375 us).
* The tone then runs alone from clear_on, and an equal and opposite source
* stops it after a whole number of its RF periods, 0.14 ns before receive
* start. Each path's clear gain is fitted over the tone period that ends
* there, which starts 0.25 us after the onset. The tone starts after the
* reset's window and returns where the receive window ends, because a tone
* present while S1 and S2 open would be frozen as DC. What the burst leaves
* at the output at receive start is cleared by the receive window, together
* with the carrier's step.
*
* Receive starts on a clock edge and a whole LO period, 2.75 us (22 clock
* and 2475 LO periods). The counter samples RX_EN on the next clock edge,
* so the window ends 5.125 us after receive start. The run ends 50 ns after
* the settling instant.
.param clear_on   = 0.5u
.param rx_start   = 2.75u
.param su_len     = 40
.param tone_on    = {rx_start + 5.125u}
.param run_end    = {rx_start + 8.05u}
.param servo_from = {rx_start + 7.5u}
.param servo_to   = {rx_start + 8u}
.param pin_from   = {rx_start + 1u}
.param pin_to     = {rx_start + 1.1u}
.param carrier   = 178m
* carrier phase in degrees: 0 centres its peak in LOIP's high quarter (I's
* worst), -90 in LOQP's (Q's worst). It is applied as a later start, because
* a sine source holds its starting value through the operating point, and
* a phase other than 0 would leave that value on the coupling capacitor as
* a DC shift of the pin.
.param carrier_phase = 0
* -40 dBm keeps every stage linear (about 90 mV peak differential at the
* output) and lifts the tone 20 dB further above the transient's numerical
* error than -60 dBm
.param tone      = 3.162m
.param tone_offset = 500k

.include benches/receive.inc

.param tone_frequency = {lo_frequency + tone_offset}
.param clear_off = {clear_on + floor((rx_start - clear_on) * tone_frequency) / tone_frequency}

* ----------------------------------------------------------------------------
* RF
* ----------------------------------------------------------------------------
* Carrier peak centred in LOIP's high quarter, receive starts on a whole LO
* period. The clear burst, its stop and the returning tone are in series
* with it behind one 50 ohm, AC-coupled.
VCAR     rf_car 0 sin(0 {carrier} {lo_frequency} {rx_start - carrier_phase / 360 / lo_frequency})
VCLEAR   rf_clear rf_car sin(0 {tone} {tone_frequency} {clear_on})
VSTOP    rf_stop rf_clear sin(0 {-tone} {tone_frequency} {clear_off})
VTONE    rf_src rf_stop sin(0 {tone} {tone_frequency} {tone_on})
RRF      rf_src rf_cpl 50
CRF      rf_cpl rf 1u

* ----------------------------------------------------------------------------
* LO, SPEEDUP and IBIAS
* ----------------------------------------------------------------------------
RLOIP    loip_src loip 50
RLOQP    loqp_src loqp 50
RLOIN    loin_src loin 50
RLOQN    loqn_src loqn 50

IBIAS    ibias 0 10u
RIB      ibias 0 10meg

* ----------------------------------------------------------------------------
* Paths to stage two, each loaded by its filter's input network
* ----------------------------------------------------------------------------
XRX      rf loip loin loqp loqn ioutp ioutn qoutp qoutn speedup_cell ibias vcm
+        ibi ibq vdd 0 rxfront
XLI      ioutp ioutn vcm 0 bessel_load
XLQ      qoutp qoutn vcm 0 bessel_load

* stimulus for the measurement
.csparam stimulus_tone = {tone}
.csparam stimulus_tone_offset = {tone_offset}
.csparam stimulus_clear_on = {clear_on}
.csparam stimulus_clear_off = {clear_off}
.csparam stimulus_rx_start = {rx_start}
.csparam stimulus_tone_on = {tone_on}
.csparam run_end = {run_end}
.csparam servo_from = {servo_from}
.csparam servo_to = {servo_to}
.csparam pin_from = {pin_from}
.csparam pin_to = {pin_to}
.csparam carrier_source = {carrier}
.csparam supply_v = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo tone $&stimulus_tone > stimulus.txt
echo tone_offset $&stimulus_tone_offset >> stimulus.txt
echo clear_on $&stimulus_clear_on >> stimulus.txt
echo clear_off $&stimulus_clear_off >> stimulus.txt
echo rx_start $&stimulus_rx_start >> stimulus.txt
echo tone_on $&stimulus_tone_on >> stimulus.txt
save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(xrx.xi.yp) v(xrx.xi.yn) v(rf)
save v(xrx.xi.ifp) v(xrx.xi.ifn) v(xrx.xi.out1p) v(xrx.xi.out1n)
* Stage one is simulated as its extraction, whose nodes inside the op-amps
* carry the instance in their names (xa1p_tail).
save v(xrx.xi.xs1.xa1p_tail) v(xrx.xi.xs1.xa1n_tail) v(xrx.xi.xs1.xa1n_d1)
save v(xrx.xi.xs2.xa2p.tail) v(xrx.xi.xs2.xa2n.tail) v(xrx.xi.xs2.xa2n.d1)
* With a 50 ps step limit the carrier channel's numerical error in the
* tone's band was only 29 to 32 dB under the tone at ff_hot, and two runs
* that differed only in the clock's edges disagreed by 0.12 dB on the gain
* drop. 25 ps puts it 65 dB under (reltol = 1e-4 did as well, for more CPU
* time; a limit of one twentieth of the LO period did not).
tran 2n $&run_end 0 25p

* servo outputs of the I path over the last 0.5 us
meas tran servo_yp_v avg v(xrx.xi.yp) from=$&servo_from to=$&servo_to
meas tran servo_yn_v avg v(xrx.xi.yn) from=$&servo_from to=$&servo_to

* I path's operating point over the same 0.5 us, which names the limit
* that a larger carrier meets first: the P-side tails' source-drain
* voltage (input range), the N-side pairs' (drain headroom), the servo's
* swing or stage two's outputs
meas tran if_p_v avg v(xrx.xi.ifp) from=$&servo_from to=$&servo_to
meas tran if_n_v avg v(xrx.xi.ifn) from=$&servo_from to=$&servo_to
meas tran out1_p_v avg v(xrx.xi.out1p) from=$&servo_from to=$&servo_to
meas tran out1_n_v avg v(xrx.xi.out1n) from=$&servo_from to=$&servo_to
meas tran out_p_v avg v(ioutp) from=$&servo_from to=$&servo_to
meas tran out_n_v avg v(ioutn) from=$&servo_from to=$&servo_to
meas tran a1p_tail_v avg v(xrx.xi.xs1.xa1p_tail) from=$&servo_from to=$&servo_to
meas tran a1n_tail_v avg v(xrx.xi.xs1.xa1n_tail) from=$&servo_from to=$&servo_to
meas tran a1n_drain_v avg v(xrx.xi.xs1.xa1n_d1) from=$&servo_from to=$&servo_to
meas tran a2p_tail_v avg v(xrx.xi.xs2.xa2p.tail) from=$&servo_from to=$&servo_to
meas tran a2n_tail_v avg v(xrx.xi.xs2.xa2n.tail) from=$&servo_from to=$&servo_to
meas tran a2n_drain_v avg v(xrx.xi.xs2.xa2n.d1) from=$&servo_from to=$&servo_to
let vsd_a1p_tail_v = $&supply_v - a1p_tail_v
let vsd_a1n_pair_v = a1n_tail_v - a1n_drain_v
let vsd_a2p_tail_v = $&supply_v - a2p_tail_v
let vsd_a2n_pair_v = a2n_tail_v - a2n_drain_v
print vsd_a1p_tail_v vsd_a1n_pair_v vsd_a2p_tail_v vsd_a2n_pair_v

* carrier at the pin before the tone returns, against the source's
* open-circuit amplitude
meas tran pin_high max v(rf) from=$&pin_from to=$&pin_to
meas tran pin_low min v(rf) from=$&pin_from to=$&pin_to
let carrier_pin_ratio = (pin_high - pin_low) / 2 / carrier_source
print carrier_pin_ratio

linearize v(ioutp) v(ioutn) v(qoutp) v(qoutn)
wrdata conversion.txt v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.endc
.end
