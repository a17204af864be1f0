* conversion : quadrature receiver under the carrier and a clear I path
* ============================================================================
* conversion.sp : conversion gain, gain drop and settling of both paths
* ============================================================================
* The receiver takes the -5 dBm carrier at receive start, at I's worst
* phase, and the tone. A second I path (channel 2) on its own pin takes the
* tone alone. All share the LO, clock and counter, in one transient.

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
.include cells/receiver.spice

* Receive starts on a clock edge and a whole LO period, 0.5 us (4 clock and
* 450 LO periods), two clock edges after the reset's release, so S1 and S2
* are open when the carrier arrives. The tone starts where the window ends
* (the counter samples RX_EN on the next clock edge), because a tone present
* while S1 and S2 open would be frozen as DC. The run ends 50 ns after the
* settling instant.
.param rx_start   = 0.5u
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

* ----------------------------------------------------------------------------
* RF
* ----------------------------------------------------------------------------
* Carrier peak centred in LOIP's high quarter, 50 ohm, AC-coupled; receive
* starts on a whole LO period
VCAR1    rf1_car 0 sin(0 {carrier} {lo_frequency} {rx_start - carrier_phase / 360 / lo_frequency})
VTONE1   rf1_src rf1_car sin(0 {tone} {lo_frequency+tone_offset} {tone_on})
RRF1     rf1_src rf1_cpl 50
CRF1     rf1_cpl rf1 1u
VTONE2   rf2_src 0 sin(0 {tone} {lo_frequency+tone_offset} {tone_on})
RRF2     rf2_src rf2_cpl 50
CRF2     rf2_cpl rf2 1u

* ----------------------------------------------------------------------------
* LO, SPEEDUP and IBIAS
* ----------------------------------------------------------------------------
RLOIP1   loip_src loip1 50
RLOQP1   loqp_src loqp1 50
RLOIN1   loin_src loin1 50
RLOQN1   loqn_src loqn1 50
RLOIP2   loip_src loip2 50
RLOIN2   loin_src loin2 50

IBIAS1   ibias1 0 10u
RIB1     ibias1 0 10meg
IBIAS2   ibias2 0 10u
RIB2     ibias2 0 10meg

* ----------------------------------------------------------------------------
* Receiver and clear I path, each loaded by the next stage's input
* ----------------------------------------------------------------------------
XRX      rf1 loip1 loin1 loqp1 loqn1 outp1 outn1 qoutp qoutn speedup_cell ibias1 vdd 0
+        receiver
CLP1     outp1 0 1p
CLN1     outn1 0 1p
CLQP     qoutp 0 1p
CLQN     qoutn 0 1p

* the second bias line stays unloaded
XBIAS2   ibias2 ib2 ibq2 vcm2 vdd 0                        bias
XRFB2    rf2 vdd 0                                         rfbias
XDRV2    speedup_cell su2 vdd 0                                swdrv
XCH2     rf2 loip2 loin2 outp2 outn2 su2 ib2 vcm2 vdd 0    channel
CLP2     outp2 0 1p
CLN2     outn2 0 1p

* stimulus for the measurement
.csparam stimulus_tone = {tone}
.csparam stimulus_tone_offset = {tone_offset}
.csparam stimulus_rx_start = {rx_start}
.csparam stimulus_tone_on = {tone_on}
.csparam run_end = {run_end}
.csparam servo_from = {servo_from}
.csparam servo_to = {servo_to}
.csparam pin_from = {pin_from}
.csparam pin_to = {pin_to}
.csparam carrier_source = {carrier}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo tone $&stimulus_tone > stimulus.txt
echo tone_offset $&stimulus_tone_offset >> stimulus.txt
echo rx_start $&stimulus_rx_start >> stimulus.txt
echo tone_on $&stimulus_tone_on >> stimulus.txt
save v(outp1) v(outn1) v(outp2) v(outn2) v(qoutp) v(qoutn) v(xrx.xi.yp) v(xrx.xi.yn) v(rf1)
* With a 50 ps step limit the carrier channel's numerical error in the
* tone's band was only 29 to 32 dB under the tone at ff_hot, and two runs
* that differed only in the clock's edges disagreed by 0.12 dB on the gain
* drop. 25 ps puts it 65 dB under (reltol = 1e-4 did as well, for more CPU
* time; a limit of one twentieth of the LO period did not).
tran 2n $&run_end 0 25p

* servo outputs of the loaded I path over the last 0.5 us
meas tran servo_yp_v avg v(xrx.xi.yp) from=$&servo_from to=$&servo_to
meas tran servo_yn_v avg v(xrx.xi.yn) from=$&servo_from to=$&servo_to

* carrier at the pin before the tone starts, against the source's
* open-circuit amplitude
meas tran pin_high max v(rf1) from=$&pin_from to=$&pin_to
meas tran pin_low min v(rf1) from=$&pin_from to=$&pin_to
let carrier_pin_ratio = (pin_high - pin_low) / 2 / carrier_source
print carrier_pin_ratio

linearize v(outp1) v(outn1) v(outp2) v(outn2) v(qoutp) v(qoutn)
wrdata conversion.txt v(outp1) v(outn1) v(outp2) v(outn2) v(qoutp) v(qoutn)
.endc
.end
