* settle : whole channel, carrier step only, under device mismatch
* ============================================================================
* settle.sp : output settling after the carrier step
* ============================================================================

.include cells/bias.spice
.include cells/mixer.spice
.include cells/opamp_ln.spice
.include cells/opamp.spice
.include cells/servo.spice
.include cells/swdrv.spice
.include cells/stage1.spice
.include cells/stage2.spice
.include cells/channel.spice

.param rx_start  = 0.75u
.param carrier   = 178m

.include benches/receive.inc

* RF: carrier peak centred in LOP's high half-period, 50 ohm, AC-coupled;
* receive starts on a whole LO period
VCAR     rf_src 0 sin(0 {carrier} {lo_frequency} {rx_start})
RRF      rf_src rf_cpl 50
CRF      rf_cpl rf 1u

RLOP     lop_src lop 50
RLON     lon_src lon 50
IBIAS    ibias 0 10u
RIB      ibias 0 10meg

XCH      rf lop lon outp outn speedup_cell ibias vdd 0 channel
CLP      outp 0 1p
CLN      outn 0 1p

* stimulus for the measurement
.csparam stimulus_rx_start = {rx_start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo rx_start $&stimulus_rx_start > stimulus.txt
save v(outp) v(outn)
* The conversion bench's 25 ps step limit. At 50 ps the output carried 1 to
* 2.5 mV rms of numerical noise at tt and 15 mV at ff_hot. The 0.25 ns
* output step puts 40 samples in the 10 ns mean at the settling instant.
tran 0.25n 8.8u 0 25p
linearize v(outp) v(outn)
wrdata settle.txt v(outp) v(outn)
.endc
.end
