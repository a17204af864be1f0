* settle : I path with the Q mixer on its pin, carrier step, device mismatch
* ============================================================================
* settle.sp : output settling after the carrier step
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
.include benches/bessel_load.inc

.param rx_start  = 0.5u
.param run_end   = {rx_start + 8.05u}
.param su_len    = 40
.param carrier   = 178m

.include benches/receive.inc

* RF: carrier peak centred in LOIP's high quarter, 50 ohm, AC-coupled;
* receive starts on a whole LO period
VCAR     rf_src 0 sin(0 {carrier} {lo_frequency} {rx_start})
RRF      rf_src rf_cpl 50
CRF      rf_cpl rf 1u

RLOIP    loip_src loip 50
RLOQP    loqp_src loqp 50
RLOIN    loin_src loin 50
RLOQN    loqn_src loqn 50
IBIAS    ibias 0 10u
RIB      ibias 0 10meg

* ----------------------------------------------------------------------------
* Receiver with the Q baseband left out
* ----------------------------------------------------------------------------
XBIAS    ibias ibi ibq vcm vdd 0                        bias
XRFB     rf vdd 0                                       rfbias
XDRV     speedup_cell su vdd 0                          swdrv
XI       rf loip loin outp outn su ibi vcm vdd 0        channel
XMQ      rf loqp loqn qifp qifn vcm vdd 0               mixer
CWRF     rf 0 30f
CWSU     su 0 50f
XLOAD    outp outn vcm 0 bessel_load

* Stage one loads the Q hold capacitors with a gate alone, so each Q IF
* node takes a device of stage one's input pair size instead of the whole
* baseband, which would double the run's CPU time. Its source, drain and
* body sit on VDD, so the channel is fully inverted and the load is the
* whole gate area (about 12 pF), more than the pair's own input, whose
* source follows the gate.
XGQP     vdd qifp vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 m=100 mult=100
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
XGQN     vdd qifn vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 m=100 mult=100
+        ad=2.9 as=2.9 pd=20.58 ps=20.58

* stimulus for the measurement
.csparam stimulus_rx_start = {rx_start}
.csparam run_end = {run_end}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo rx_start $&stimulus_rx_start > stimulus.txt
save v(outp) v(outn)
* The conversion bench's 25 ps step limit. At 50 ps the output carried 1 to
* 2.5 mV rms of numerical noise at tt and 15 mV at ff_hot. The 0.25 ns
* output step puts 40 samples in the 10 ns mean at the settling instant.
tran 0.25n $&run_end 0 25p
linearize v(outp) v(outn)
wrdata settle.txt v(outp) v(outn)
.endc
.end
