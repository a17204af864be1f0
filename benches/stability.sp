* stability : every op-amp loop opened at its pins, Tian-Middlebrook probes
* ============================================================================
* stability.sp : phase margin of every loop in both speed-up states
* ============================================================================
* The channel is built here from its blocks so that each loop pair can be
* opened at the pins that the blocks bring out. Both halves of a pair are
* opened together and driven in common or differential mode, because Cg and
* the servo couple the halves.

.include cells/bias.spice
.include cells/mixer.spice
.include cells/opamp_ln.spice
.include cells/opamp.spice
.include cells/servo.spice
.include cells/swdrv.spice
.include cells/stage1.spice
.include cells/stage2.spice

VDD      vdd 0 {vdd}

* mixer held with the P switch on, 50 ohm drive
VLOP     lop_src 0 {vdd}
VLON     lon_src 0 0
RLOP     lop_src lop 50
RLON     lon_src lon 50
VRF      rf_src 0 0
RRF      rf_src rf_cpl 50
CRF      rf_cpl rf 1u

* speed-up state, switched by resistor values from the control section
RSUH     vdd speedup_cell 1e12
RSUL     speedup_cell 0 1
RSU      speedup_cell speedup 1k

IBIAS    ibias 0 10u
RIB      ibias 0 10meg

* channel blocks, as in the channel cell but with every loop open
XBIAS    ibias ib vcm vdd 0 bias
XMIX     rf lop lon ifp ifn vcm 0 mixer
XDRV     speedup su vdd 0 swdrv
XS1      ifp ifn s1_ap s1_an s1_bp s1_bn su ib vdd 0 stage1
XS2      s1_ap s1_an a2_ap a2_an a2_bp a2_bn dc_ap dc_an dc_bp dc_bn
+        sv_bp sv_bn cm_a cm_b su ib vdd 0 stage2
CLP      a2_ap 0 1p
CLN      a2_an 0 1p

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "" > stability_loops.txt
save v(s1p_y) v(s1p_x) i(vbs1p) i(vas1p) v(a2p_y) v(a2p_x) i(vba2p) i(vaa2p) v(dcp_y) v(dcp_x) i(vbdcp) i(vadcp) v(svp_y) v(svp_x) i(vbsvp) i(vasvp) v(scp_y) v(scp_x) i(vbscp) i(vascp)

* sc is the servo's single common-mode loop; every other loop is a pair
foreach state open closed
  strcmp unequal $state closed
  if $unequal = 0
    alter rsuh = 1
    alter rsul = 1e12
  end
  foreach loop s1 a2 dc sv sc
    strcmp single $loop sc
    foreach mode cm dm
      strcmp differential $mode dm
      if $single = 0
        if $differential = 0
          continue
        end
      end
      set name = {$loop}_{$mode}_{$state}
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
      wrdata loop_{$name}_v.txt fb drv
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
      wrdata loop_{$name}_i.txt fb drv
      alter @ii{$loop}p[acmag] = 0
      if $single <> 0
        alter @ii{$loop}n[acmag] = 0
      end

      echo $name >> stability_loops.txt
    end
  end
end
.endc
.end
