* noise : whole channel, P switch held on, input-referred noise
* ============================================================================
* noise.sp : input-referred noise at the quiescent point and under carrier DC
* ============================================================================
* The mixer is held with the P switch on, so this is a .noise estimate of
* the clocked channel, not a periodic noise analysis. The channel is built
* here from its blocks, as in the channel cell, so that the carrier case can
* reach RF, IFN and VCM.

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

VDD      vdd 0 {vdd}

* P switch held on, N switch held off, 50 ohm drive
VLOP     lop_hold 0 {vdd}
VLON     lon_hold 0 0
RLOP     lop_hold lop 50
RLON     lon_hold lon 50
* Q path's phases held low, so its switches stay open
VLOQ     loq_hold 0 0
RLOQP    loq_hold loqp 50
RLOQN    loq_hold loqn 50

* window closed
VSU      speedup_cell 0 0
RSU      speedup_cell speedup 1k

* RF, 50 ohm, DC-coupled so that the carrier's DC can be set. The source
* starts at VDD/4, where the RF divider sits, because with RF left to the
* divider alone Newton's method and its fallback both fail at fast corners.
VRF      rf_src 0 dc {vdd/4} ac 1
RRF      rf_src rf 50

IBIAS    ibias 0 10u
RIB      ibias 0 10meg

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
XBIAS    ibias ib ibq vcm vdd 0 bias
XRFB     rf vdd 0 rfbias
XMIX     rf lop lon ifp ifn vcm vdd 0 mixer
XS1      ifp ifn out1p out1n out1p out1n su ib vdd 0 stage1
XS2      out1p out1n outp outn outp outn yp yn yp yn yp yn cmfb cmfb su ib vdd 0
+        stage2
XDRV     speedup su vdd 0 swdrv
XLOAD    outp outn vcm 0 bessel_load

* Q path, idle, as in the receiver
XQ       rf loqp loqn qoutp qoutn su ibq vcm vdd 0 channel
XLOADQ   qoutp qoutn vcm 0 bessel_load
CWRF     rf 0 30f

* wire load estimate, as in the channel cell
CW1P     out1p 0 20f
CW1N     out1n 0 20f
CWSU     su    0 50f

* ----------------------------------------------------------------------------
* Carrier's IF DC
* ----------------------------------------------------------------------------
* A mixer of its own, loaded by a stage one, takes the -5 dBm carrier with
* its peak centred in LOIP's high quarter, as the conversion bench does, and
* the Q path's mixer and stage one share its pin, as in the receiver.
* Its IF DC over the last 40 ns of a 100 ns transient sets the carrier
* case's pins.
.param carrier = 178m
.include benches/lo.inc
VCAR     car_src 0 sin(0 {carrier} {lo_frequency})
RCAR     car_src car_cpl 50
CCAR     car_cpl car_rf 1u
RCLOP    loip_src car_lop 50
RCLON    loin_src car_lon 50
RCLQP    loqp_src car_lqp 50
RCLQN    loqn_src car_lqn 50
ICIB     car_ibias 0 10u
RCIB     car_ibias 0 10meg
VCSU     car_speedup_src 0 0
RCSU     car_speedup_src car_speedup 1k
XCBIAS   car_ibias car_ib car_ibq car_vcm vdd 0 bias
XCRFB    car_rf vdd 0 rfbias
XCMIX    car_rf car_lop car_lon car_ifp car_ifn car_vcm vdd 0 mixer
XCS1     car_ifp car_ifn car_o1p car_o1n car_o1p car_o1n car_su car_ib vdd 0 stage1
XCDRV    car_speedup car_su vdd 0 swdrv
XCMIXQ   car_rf car_lqp car_lqn car_qifp car_qifn car_vcm vdd 0 mixer
XCS1Q    car_qifp car_qifn car_q1p car_q1n car_q1p car_q1n car_su car_ibq vdd 0 stage1
CCW1P    car_o1p 0 20f
CCW1N    car_o1n 0 20f
CCWSU    car_su 0 50f

* ----------------------------------------------------------------------------
* Operating-point pin
* ----------------------------------------------------------------------------
* The carrier case sets RF to VCM plus the carrier's IF DC with the source
* and holds IFN at VCM minus it with an ideal current source, which is
* noiseless and open.
* Its current comes from the node's DC resistance, found with a small step
* about the quiescent point, because Newton's method often fails at the
* carrier's point with voltage pins. VCM has no pin: its divider carries
* none of the carrier's DC, and it is checked with the IF nodes.
IPIN     0 ifn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* carrier's IF DC from the mixer, before any pin is set
save v(car_ifp) v(car_ifn) v(car_vcm)
tran 25p 100n 0 25p
meas tran car_ifp_v avg v(car_ifp) from=60n to=100n
meas tran car_ifn_v avg v(car_ifn) from=60n to=100n
meas tran car_vcm_v avg v(car_vcm) from=60n to=100n
let carrier_dc_ifp_v = car_ifp_v - car_vcm_v
let carrier_dc_ifn_v = car_vcm_v - car_ifn_v
print carrier_dc_ifp_v carrier_dc_ifn_v
set carrier_dc_high = $&carrier_dc_ifp_v
set carrier_dc_low = $&carrier_dc_ifn_v
delete all


* Where Newton's method fails, the fallback transient runs for 3 ms, so that
* the 0.2 ms IF nodes settle; the default 10 us leaves them anywhere.
optran 1 1 1 1u 3m 0

* quiescent point, the source at VCM
op
let vcm_v = v(vcm)
print vcm_v
set vcm_volts = $&vcm_v
alter vrf dc = $vcm_volts
op
let ifn_quiet = v(ifn)
set ifn_volts = $&ifn_quiet

* DC resistance of IFN, 1 nA step, and the carrier's source and pin
alter ipin dc = 1n
op
let ifn_ohms = (v(ifn) - $ifn_volts) / 1n
let carrier_high = $vcm_volts + $carrier_dc_high
let carrier_low = $vcm_volts - $carrier_dc_low
let pin_ifn = (carrier_low - $ifn_volts) / ifn_ohms
set high_volts = $&carrier_high
set low_volts = $&carrier_low
set source_volts = $&carrier_high
set pin_ifn_amps = $&pin_ifn
set ifn_ohms_value = $&ifn_ohms
alter vrf dc = $source_volts
alter ipin dc = $pin_ifn_amps

* one correction for the RF current in the source's 50 ohm and for the
* bias element's nonlinearity, kept only where the operating point came
* within 5 mV, so a failed one leaves the estimate
op
let rf_error = $high_volts - v(ifp)
let ifn_error = $low_volts - v(ifn)
let near = (abs(rf_error) lt 5e-3) * (abs(ifn_error) lt 5e-3)
if near
  let source_fixed = $source_volts + rf_error
  let pin_ifn_fixed = $pin_ifn_amps + ifn_error / $ifn_ohms_value
  set source_volts = $&source_fixed
  set pin_ifn_amps = $&pin_ifn_fixed
end
alter vrf dc = $vcm_volts
alter ipin dc = 0
echo "" > noise_points.txt
echo carrier_dc $carrier_dc_high $carrier_dc_low >> noise_points.txt

foreach case quiet carrier
  strcmp quiet $case quiet
  if $quiet <> 0
    alter vrf dc = $source_volts
    alter ipin dc = $pin_ifn_amps
  end

  * operating point, checked by the measurement against its targets
  op
  let ifp_v = v(ifp)
  let ifn_v = v(ifn)
  let vcm_point_v = v(vcm)
  echo $case $&ifp_v $&ifn_v $&vcm_point_v $vcm_volts >> noise_points.txt
  let ifp_{$case}_v = v(ifp)
  let ifn_{$case}_v = v(ifn)
  let vcm_{$case}_v = v(vcm)
  let vsd_a1p_inp_{$case}_v = v(xs1.xa1p.tail) - v(xs1.xa1p.x)
  let vsd_a1p_inm_{$case}_v = v(xs1.xa1p.tail) - v(xs1.xa1p.d1)
  let vsd_a1n_inp_{$case}_v = v(xs1.xa1n.tail) - v(xs1.xa1n.x)
  let vsd_a1n_inm_{$case}_v = v(xs1.xa1n.tail) - v(xs1.xa1n.d1)
  print ifp_{$case}_v ifn_{$case}_v vcm_{$case}_v
  print vsd_a1p_inp_{$case}_v vsd_a1p_inm_{$case}_v
  print vsd_a1n_inp_{$case}_v vsd_a1n_inm_{$case}_v
  let vsd_a2p_inp_{$case}_v = v(xs2.xa2p.tail) - v(xs2.xa2p.d2)
  let vsd_a2p_inm_{$case}_v = v(xs2.xa2p.tail) - v(xs2.xa2p.d1)
  let vsd_a2n_inp_{$case}_v = v(xs2.xa2n.tail) - v(xs2.xa2n.d2)
  let vsd_a2n_inm_{$case}_v = v(xs2.xa2n.tail) - v(xs2.xa2n.d1)
  print vsd_a2p_inp_{$case}_v vsd_a2p_inm_{$case}_v
  print vsd_a2n_inp_{$case}_v vsd_a2n_inm_{$case}_v

  noise v(outp,outn) vrf dec 20 1k 10meg
  setplot previous
  wrdata noise_{$case}.txt inoise_spectrum
end
.endc
.end
