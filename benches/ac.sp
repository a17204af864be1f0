* ac : receiver, I path's P switch held on, passband
* ============================================================================
* ac.sp : passband flatness through the mixer's on-resistance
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

VDD      vdd 0 {vdd}

* LOIP held high, the other phases low, 50 ohm drive
VLOIP    loip_hold 0 {vdd}
VLOOFF   lo_off 0 0
RLOIP    loip_hold loip 50
RLOIN    lo_off loin 50
RLOQP    lo_off loqp 50
RLOQN    lo_off loqn 50

* window closed
VSU      speedup_cell 0 0
RSU      speedup_cell speedup 1k

* RF, 50 ohm, AC-coupled
VRF      rf_src 0 dc 0 ac 1
RRF      rf_src rf_cpl 50
CRF      rf_cpl rf 1u

IBIAS    ibias 0 10u
RIB      ibias 0 10meg

XRX      rf loip loin loqp loqn outp outn qoutp qoutn speedup ibias vdd 0 receiver
CLP      outp 0 1p
CLN      outn 0 1p
CLQP     qoutp 0 1p
CLQN     qoutn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Newton's method fails at some crossed corners (ff, 85 C, 1.98 V with high
* passives; fs), and ngspice's default fallback transient is too short to
* settle the IF nodes, so it gets one of 3 ms, as in the noise bench
optran 1 1 1 1u 3m 0
op
let ifp_v  = v(xrx.xfront.xi.ifp)
let ifn_v  = v(xrx.xfront.xi.ifn)
let vcm_v  = v(xrx.vcm)
let out1p_v = v(xrx.xfront.xi.out1p)
let out1n_v = v(xrx.xfront.xi.out1n)
let outp_v = v(outp)
let outn_v = v(outn)
print ifp_v ifn_v vcm_v out1p_v out1n_v outp_v outn_v
* checked by the measurement, IF nodes at VCM
echo quiet $&ifp_v $&ifn_v $&vcm_v $&vcm_v > ac_points.txt
* stage two's outputs, where the specification defines the channel, and
* the receiver's pins after the filter
save v(xrx.i2p) v(xrx.i2n) v(outp) v(outn)
ac dec 40 1k 20meg
wrdata ac.txt v(xrx.i2p) v(xrx.i2n) v(outp) v(outn)
.endc
.end
