* stability : every op-amp loop opened at its pins, Tian-Middlebrook probes
* ============================================================================
* stability.sp : phase margin of every loop in both speed-up states
* ============================================================================
* The channel is built here from its blocks so that each loop pair can be
* opened at the pins that the blocks bring out. Both halves of a pair are
* opened together and driven in common or differential mode, because Cg and
* the servo couple the halves. Every loop is run at the quiescent point and
* again at the carrier's operating point.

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
.include cells/opamp_fd.spice
.include cells/bessel.spice
.include benches/bessel_load.inc

VDD      vdd 0 {vdd}

* mixer held with the P switch on, 50 ohm drive
VLOP     lop_hold 0 {vdd}
VLON     lon_hold 0 0
RLOP     lop_hold lop 50
RLON     lon_hold lon 50
* Q path's phases held low, so its switches stay open
VLOQ     loq_hold 0 0
RLOQP    loq_hold loqp 50
RLOQN    loq_hold loqn 50
* RF source, 50 ohm, DC-coupled so that it sets RF's DC. It starts at VDD/4,
* where the RF divider sits, because with RF left to the divider alone
* Newton's method and its fallback both fail at the fast corners.
VRF      rf_src 0 {vdd/4}
RRF      rf_src rf 50

* speed-up state, switched by resistor values from the control section
RSUH     vdd speedup_cell 1e12
RSUL     speedup_cell 0 1
RSU      speedup_cell speedup 1k

IBIAS    ibias 0 10u
RIB      ibias 0 10meg

* channel blocks, as in the channel cell but with every loop open
XBIAS    ibias ib ibq vcm vdd 0 bias
XRFB     rf vdd 0 rfbias
XMIX     rf lop lon ifp ifn vcm vdd 0 mixer
XDRV     speedup su vdd 0 swdrv
XS1      ifp ifn s1_ap s1_an s1_bp s1_bn su ib vdd 0 stage1
XS2      s1_ap s1_an a2_ap a2_an a2_bp a2_bn dc_ap dc_an dc_bp dc_bn
+        sv_bp sv_bn cm_a cm_b su ib vdd 0 stage2
* filter, built from its biquads so that each op-amp's loop opens at its
* output pins
XFA      a2_ap a2_an f1_ap f1_an f1_bp f1_bn f2_ap f2_an f2_bp f2_bn vcm ib fbt
+        vdd 0 bessel_biquad_a
XFB      f2_ap f2_an f3_ap f3_an f3_bp f3_bn f4_ap f4_an f4_bp f4_bn vcm ib fbt
+        vdd 0 bessel_biquad_b
XFBT     fbt vdd 0 bessel_bias
CWFAP    f2_ap 0 10f
CWFAN    f2_an 0 10f

* output pole and the pins' load, as in the filter cell
XFOUT    f4_ap f4_an foutp foutn 0 bessel_output
CLP      foutp 0 1p
CLN      foutn 0 1p

* Q path, idle, as in the receiver
XQ       rf loqp loqn qoutp qoutn su ibq vcm vdd 0 channel
XLOADQ   qoutp qoutn vcm 0 bessel_load
CWRF     rf 0 30f

* wire load estimate
CW1P     s1_ap 0 20f
CW1N     s1_an 0 20f

* probes: a = amplifier side, b = network side
* s1 stage one, a2 stage-two amplifiers, dc DC cancellation, sv servo
* op-amp's own loop (its output is dc_a), sc servo common-mode loop
VAS1P    s1_ap s1p_x 0
VIS1P    s1p_y s1p_x dc 0 ac 0
IIS1P    0 s1p_y dc 0 ac 0
VBS1P    s1p_y s1_bp 0
VAS1N    s1_an s1n_x 0
VIS1N    s1n_y s1n_x dc 0 ac 0
IIS1N    0 s1n_y dc 0 ac 0
VBS1N    s1n_y s1_bn 0

VAA2P    a2_ap a2p_x 0
VIA2P    a2p_y a2p_x dc 0 ac 0
IIA2P    0 a2p_y dc 0 ac 0
VBA2P    a2p_y a2_bp 0
VAA2N    a2_an a2n_x 0
VIA2N    a2n_y a2n_x dc 0 ac 0
IIA2N    0 a2n_y dc 0 ac 0
VBA2N    a2n_y a2_bn 0

VADCP    dc_ap dcp_x 0
VIDCP    dcp_y dcp_x dc 0 ac 0
IIDCP    0 dcp_y dc 0 ac 0
VBDCP    dcp_y dc_bp 0
VADCN    dc_an dcn_x 0
VIDCN    dcn_y dcn_x dc 0 ac 0
IIDCN    0 dcn_y dc 0 ac 0
VBDCN    dcn_y dc_bn 0

VASVP    dc_ap svp_x 0
VISVP    svp_y svp_x dc 0 ac 0
IISVP    0 svp_y dc 0 ac 0
VBSVP    svp_y sv_bp 0
VASVN    dc_an svn_x 0
VISVN    svn_y svn_x dc 0 ac 0
IISVN    0 svn_y dc 0 ac 0
VBSVN    svn_y sv_bn 0

VASCP    cm_a scp_x 0
VISCP    scp_y scp_x dc 0 ac 0
IISCP    0 scp_y dc 0 ac 0
VBSCP    scp_y cm_b 0

* filter: f1 and f2 biquad A's op-amps, f3 and f4 biquad B's
VAF1P    f1_ap f1p_x 0
VIF1P    f1p_y f1p_x dc 0 ac 0
IIF1P    0 f1p_y dc 0 ac 0
VBF1P    f1p_y f1_bp 0
VAF1N    f1_an f1n_x 0
VIF1N    f1n_y f1n_x dc 0 ac 0
IIF1N    0 f1n_y dc 0 ac 0
VBF1N    f1n_y f1_bn 0

VAF2P    f2_ap f2p_x 0
VIF2P    f2p_y f2p_x dc 0 ac 0
IIF2P    0 f2p_y dc 0 ac 0
VBF2P    f2p_y f2_bp 0
VAF2N    f2_an f2n_x 0
VIF2N    f2n_y f2n_x dc 0 ac 0
IIF2N    0 f2n_y dc 0 ac 0
VBF2N    f2n_y f2_bn 0

VAF3P    f3_ap f3p_x 0
VIF3P    f3p_y f3p_x dc 0 ac 0
IIF3P    0 f3p_y dc 0 ac 0
VBF3P    f3p_y f3_bp 0
VAF3N    f3_an f3n_x 0
VIF3N    f3n_y f3n_x dc 0 ac 0
IIF3N    0 f3n_y dc 0 ac 0
VBF3N    f3n_y f3_bn 0

VAF4P    f4_ap f4p_x 0
VIF4P    f4p_y f4p_x dc 0 ac 0
IIF4P    0 f4p_y dc 0 ac 0
VBF4P    f4p_y f4_bp 0
VAF4N    f4_an f4n_x 0
VIF4N    f4n_y f4n_x dc 0 ac 0
IIF4N    0 f4n_y dc 0 ac 0
VBF4N    f4n_y f4_bn 0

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
* Operating-point pins
* ----------------------------------------------------------------------------
* The carrier case sets RF to VCM plus the carrier's IF DC with the source,
* and holds IFN at VCM minus it with an ideal current source, as in the
* noise bench.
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


* Fallback transient long enough for the 0.2 ms IF nodes, as in the noise
* bench. Every ac sweep starts with an operating point, where Newton's
* method alone fails, so gmin stepping is skipped: it took about 4,600
* iterations where source stepping takes about 770 to the same point (four
* times the bench's CPU at tt), which the measurement checks against its
* targets.
optran 1 0 1 1u 3m 0
echo "" > stability_loops.txt
echo "" > stability_points.txt
echo carrier_dc $carrier_dc_high $carrier_dc_low >> stability_points.txt

* quiescent point, the source at VCM
op
let vcm_v = v(vcm)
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

save v(ifp) v(ifn) v(vcm) v(s1_ap) v(s1_an) v(dc_ap) v(dc_an)
save v(s1p_y) v(s1p_x) i(vbs1p) i(vas1p) v(a2p_y) v(a2p_x) i(vba2p) i(vaa2p) v(dcp_y) v(dcp_x) i(vbdcp) i(vadcp) v(svp_y) v(svp_x) i(vbsvp) i(vasvp) v(scp_y) v(scp_x) i(vbscp) i(vascp)
save v(s1n_y) v(s1n_x) i(vbs1n) i(vas1n) v(a2n_y) v(a2n_x) i(vba2n) i(vaa2n) v(dcn_y) v(dcn_x) i(vbdcn) i(vadcn) v(svn_y) v(svn_x) i(vbsvn) i(vasvn)
save v(f1p_y) v(f1p_x) i(vbf1p) i(vaf1p) v(f2p_y) v(f2p_x) i(vbf2p) i(vaf2p) v(f3p_y) v(f3p_x) i(vbf3p) i(vaf3p) v(f4p_y) v(f4p_x) i(vbf4p) i(vaf4p)
save v(f1n_y) v(f1n_x) i(vbf1n) i(vaf1n) v(f2n_y) v(f2n_x) i(vbf2n) i(vaf2n) v(f3n_y) v(f3n_x) i(vbf3n) i(vaf3n) v(f4n_y) v(f4n_x) i(vbf4n) i(vaf4n)

* sc is the servo's single common-mode loop; every other loop is a pair
foreach point quiet carrier
  strcmp quiet $point quiet
  set suffix = ""
  if $quiet <> 0
    set suffix = "_carrier"
    alter vrf dc = $source_volts
    alter ipin dc = $pin_ifn_amps
  end

  foreach state open closed
    strcmp unequal $state closed
    alter rsuh = 1e12
    alter rsul = 1
    if $unequal = 0
      alter rsuh = 1
      alter rsul = 1e12
    end

    * operating point, checked by the measurement against its targets
    op
    let ifp_v = v(ifp)
    let ifn_v = v(ifn)
    let vcm_point_v = v(vcm)
    echo $point $state $&ifp_v $&ifn_v $&vcm_point_v $vcm_volts >> stability_points.txt
    if $quiet <> 0
      let out1p_{$state}_carrier_v = v(s1_ap)
      let out1n_{$state}_carrier_v = v(s1_an)
      let yp_{$state}_carrier_v = v(dc_ap)
      let yn_{$state}_carrier_v = v(dc_an)
      print out1p_{$state}_carrier_v out1n_{$state}_carrier_v
      print yp_{$state}_carrier_v yn_{$state}_carrier_v
    end

    * The filter's loops do not see the speed-up switches, so they run in
    * the open state alone.
    set loops = ( s1 a2 dc sv sc f1 f2 f3 f4 )
    if $unequal = 0
      set loops = ( s1 a2 dc sv sc )
    end
    foreach loop $loops
      strcmp single $loop sc
      foreach mode cm dm
        strcmp differential $mode dm
        * sc has no differential mode, and ngspice's continue leaves the
        * outer loops too, so the body is skipped with an if
        set run = 1
        if $single = 0
          if $differential = 0
            set run = 0
          end
        end
        if $run = 1
          set name = {$loop}_{$mode}_{$state}{$suffix}
          set nside = 1
          if $differential = 0
            set nside = -1
          end

          * voltage injection
          alter @vi{$loop}p[acmag] = 1
          if $single <> 0
            alter @vi{$loop}n[acmag] = $nside
          end
          ac dec 20 10 1g
          let fb = v({$loop}p_y)
          let drv = v({$loop}p_x)
          if $single <> 0
            let fb_n = v({$loop}n_y)
            let drv_n = v({$loop}n_x)
            wrdata loop_{$name}_v.txt fb drv fb_n drv_n
          else
            wrdata loop_{$name}_v.txt fb drv
          end
          alter @vi{$loop}p[acmag] = 0
          if $single <> 0
            alter @vi{$loop}n[acmag] = 0
          end

          * current injection
          alter @ii{$loop}p[acmag] = 1
          if $single <> 0
            alter @ii{$loop}n[acmag] = $nside
          end
          ac dec 20 10 1g
          let fb = i(vb{$loop}p)
          let drv = i(va{$loop}p)
          if $single <> 0
            let fb_n = i(vb{$loop}n)
            let drv_n = i(va{$loop}n)
            wrdata loop_{$name}_i.txt fb drv fb_n drv_n
          else
            wrdata loop_{$name}_i.txt fb drv
          end
          alter @ii{$loop}p[acmag] = 0
          if $single <> 0
            alter @ii{$loop}n[acmag] = 0
          end

          echo $name >> stability_loops.txt
        end
      end
    end
  end
end
.endc
.end
