* noise : whole channel, P switch held on, input-referred noise
* ============================================================================
* noise.sp : input-referred noise at the quiescent point and under carrier DC
* ============================================================================
* The mixer is held with the P switch on, so this is a .noise estimate of
* the clocked channel, not a periodic noise analysis.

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

* RF, 50 ohm, DC-coupled so that the carrier's DC can be set; the source
* starts open so that the first operating point reads VCM undisturbed
VRF      rf_src 0 dc 0 ac 1
RRF      rf_src rf 1e12

IBIAS    ibias 0 10u
RIB      ibias 0 10meg

XCH      rf lop lon outp outn speedup ibias vdd 0 channel
CLP      outp 0 1p
CLN      outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* quiescent: source at VCM, so no DC flows
op
let vcm_v = v(xch.vcm)
print vcm_v
set vcm_volts = $&vcm_v
alter vrf dc = $vcm_volts
alter rrf = 50
op
let ifp_quiet_v = v(xch.ifp)
let ifn_quiet_v = v(xch.ifn)
print ifp_quiet_v ifn_quiet_v
noise v(outp,outn) vrf dec 20 1k 10meg
setplot previous
wrdata noise_quiet.txt inoise_spectrum

* carrier: its 113 mV of DC at the P side
let carrier_dc = $vcm_volts + 0.113
set carrier_volts = $&carrier_dc
alter vrf dc = $carrier_volts
op
let ifp_carrier_v = v(xch.ifp)
let ifn_carrier_v = v(xch.ifn)
print ifp_carrier_v ifn_carrier_v
noise v(outp,outn) vrf dec 20 1k 10meg
setplot previous
wrdata noise_carrier.txt inoise_spectrum
.endc
.end
