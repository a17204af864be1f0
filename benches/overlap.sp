* overlap : I and Q mixers on one pin, conduction of adjacent LO phases
* ============================================================================
* overlap.sp : time in which an I switch and an adjacent Q switch both conduct
* ============================================================================

.include cells/bias.spice
.include cells/rfbias.spice
.include cells/mixer.spice
.include cells/opamp_ln.spice
.include cells/swdrv.spice
.include cells/stage1.spice
.include benches/lo.inc

.param carrier = 178m

VDD      vdd 0 {vdd}
IBIAS    ibias 0 10u
RIB      ibias 0 10meg
XBIAS    ibias ibi ibq vcm vdd 0 bias

* each mixer's LO pins through their own 50 ohm, as in the receiver
RLOIP0   loip_src loip0 50
RLOQP0   loqp_src loqp0 50
RLOIN0   loin_src loin0 50
RLOQN0   loqn_src loqn0 50
RLOIP1   loip_src loip1 50
RLOQP1   loqp_src loqp1 50
RLOIN1   loin_src loin1 50
RLOQN1   loqn_src loqn1 50

* window closed, through the switch driver
VSU      speedup_src 0 0
RSU      speedup_src speedup 1k
XDRV     speedup su vdd 0 swdrv

* ----------------------------------------------------------------------------
* Quiet pin and carrier pin, each with both mixers and stage-one loads
* ----------------------------------------------------------------------------
* The carrier (-5 dBm) peaks in LOIP's high quarter, I's worst phase.
VRF0     rf0_src 0 0
RRF0     rf0_src rf0_cpl 50
CRF0     rf0_cpl rf0 1u
XRFB0    rf0 vdd 0 rfbias
XMI0     rf0 loip0 loin0 ifip0 ifin0 vcm vdd 0 mixer
XMQ0     rf0 loqp0 loqn0 ifqp0 ifqn0 vcm vdd 0 mixer
XS1I0    ifip0 ifin0 oip0 oin0 oip0 oin0 su ibi vdd 0 stage1
XS1Q0    ifqp0 ifqn0 oqp0 oqn0 oqp0 oqn0 su ibq vdd 0 stage1

VRF1     rf1_src 0 sin(0 {carrier} {lo_frequency})
RRF1     rf1_src rf1_cpl 50
CRF1     rf1_cpl rf1 1u
XRFB1    rf1 vdd 0 rfbias
XMI1     rf1 loip1 loin1 ifip1 ifin1 vcm vdd 0 mixer
XMQ1     rf1 loqp1 loqn1 ifqp1 ifqn1 vcm vdd 0 mixer
XS1I1    ifip1 ifin1 oip1 oin1 oip1 oin1 su ibi vdd 0 stage1
XS1Q1    ifqp1 ifqn1 oqp1 oqn1 oqp1 oqn1 su ibq vdd 0 stage1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* switch thresholds at the operating point, source and drain at VDD/4
op
let vth_ip = @m.xmi0.xm1.msky130_fd_pr__nfet_01v8[vth]
let vth_in = @m.xmi0.xm2.msky130_fd_pr__nfet_01v8[vth]
let vth_qp = @m.xmq0.xm1.msky130_fd_pr__nfet_01v8[vth]
let vth_qn = @m.xmq0.xm2.msky130_fd_pr__nfet_01v8[vth]
echo $&vth_ip $&vth_qp $&vth_in $&vth_qn > overlap_vth.txt

save v(loip0) v(loqp0) v(loin0) v(loqn0) v(ifip0) v(ifqp0) v(ifin0) v(ifqn0) v(rf0) v(loip1) v(loqp1) v(loin1) v(loqn1) v(ifip1) v(ifqp1) v(ifin1) v(ifqn1) v(rf1)
tran 1p 30n 0 2p
linearize v(loip0) v(loqp0) v(loin0) v(loqn0) v(ifip0) v(ifqp0) v(ifin0) v(ifqn0) v(rf0) v(loip1) v(loqp1) v(loin1) v(loqn1) v(ifip1) v(ifqp1) v(ifin1) v(ifqn1) v(rf1)
wrdata overlap.txt v(loip0) v(loqp0) v(loin0) v(loqn0) v(ifip0) v(ifqp0) v(ifin0) v(ifqn0) v(rf0) v(loip1) v(loqp1) v(loin1) v(loqn1) v(ifip1) v(ifqp1) v(ifin1) v(ifqn1) v(rf1)
.endc
.end
