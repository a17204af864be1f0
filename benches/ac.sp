* ac : whole channel, P switch held on, passband
* ============================================================================
* ac.sp : passband flatness through the mixer's on-resistance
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

VDD      vdd 0 {vdd}

* P switch held on, N switch held off, 50 ohm drive
VLOP     lop_src 0 {vdd}
VLON     lon_src 0 0
RLOP     lop_src lop 50
RLON     lon_src lon 50

* window closed
VSU      speedup_cell 0 0
RSU      speedup_cell speedup 1k

* RF, 50 ohm, AC-coupled
VRF      rf_src 0 dc 0 ac 1
RRF      rf_src rf_cpl 50
CRF      rf_cpl rf 1u

IBIAS    ibias 0 10u
RIB      ibias 0 10meg

XCH      rf lop lon outp outn speedup ibias vdd 0 channel
CLP      outp 0 1p
CLN      outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Newton's method fails at some crossed corners (ff, 85 C, 1.98 V with high
* passives; fs), and ngspice's default fallback transient is too short to
* settle the IF nodes, so it gets one of 3 ms, as in the noise bench
optran 1 1 1 1u 3m 0
op
let ifp_v  = v(xch.ifp)
let ifn_v  = v(xch.ifn)
let vcm_v  = v(xch.vcm)
let out1p_v = v(xch.out1p)
let out1n_v = v(xch.out1n)
let outp_v = v(outp)
let outn_v = v(outn)
print ifp_v ifn_v vcm_v out1p_v out1n_v outp_v outn_v
* checked by the measurement, IF nodes at VCM
echo quiet $&ifp_v $&ifn_v $&vcm_v $&vcm_v > ac_points.txt
save v(outp) v(outn)
ac dec 40 1k 20meg
wrdata ac.txt v(outp) v(outn)
.endc
.end
