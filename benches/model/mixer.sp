* model : mixer conversion factor with stage one as its load
* ============================================================================
* mixer.sp : mixer conversion factor from the IF DC at two tone phases
* ============================================================================
* The model's bench puts the corner header, the cell netlist, the LO
* (benches/lo.inc) and the parameter tone (peak volts at the pin) in front
* of this. A tone at exactly the LO frequency converts to DC at the IF
* nodes, and its in-phase and quadrature parts give the conversion factor
* of a tone at any small offset.

VDD      vdd 0 {vdd}
IBIAS    ibias 0 10u
RIB      ibias 0 10meg
XBIAS    ibias ib ibq vcm vdd 0 bias

* four-phase LO
RLOP     loip_src lop 50
RLON     loin_src lon 50
RLQP     loqp_src lqp 50
RLQN     loqn_src lqn 50

* window closed, through the switch driver as in the channel
VSU      speedup_src 0 0
RSU      speedup_src speedup 1k
XDRV     speedup su vdd 0 swdrv
CWSU     su 0 50f

* ----------------------------------------------------------------------------
* Three pins: no tone, tone in phase and in quadrature with the LO
* ----------------------------------------------------------------------------
* Each RF pin is driven from 50 ohm through the board's coupling capacitor
* and carries an I and a Q mixer, each loaded by a stage one, as in the
* receiver.
VRF0     rf0_src 0 0
VRF1     rf1_src 0 sin(0 {tone} {lo_frequency} 0 0 90)
VRF2     rf2_src 0 sin(0 {tone} {lo_frequency} 0 0 0)
RRF0     rf0_src rf0_cpl 50
RRF1     rf1_src rf1_cpl 50
RRF2     rf2_src rf2_cpl 50
CRF0     rf0_cpl rf0 1u
CRF1     rf1_cpl rf1 1u
CRF2     rf2_cpl rf2 1u
XRFB0    rf0 vdd 0 rfbias
XRFB1    rf1 vdd 0 rfbias
XRFB2    rf2 vdd 0 rfbias

XMIX0    rf0 lop lon ifp0 ifn0 vcm vdd 0 mixer
XMIX1    rf1 lop lon ifp1 ifn1 vcm vdd 0 mixer
XMIX2    rf2 lop lon ifp2 ifn2 vcm vdd 0 mixer
XS10     ifp0 ifn0 o0p o0n o0p o0n su ib vdd 0 stage1
XS11     ifp1 ifn1 o1p o1n o1p o1n su ib vdd 0 stage1
XS12     ifp2 ifn2 o2p o2n o2p o2n su ib vdd 0 stage1
XMQ0     rf0 lqp lqn qifp0 qifn0 vcm vdd 0 mixer
XMQ1     rf1 lqp lqn qifp1 qifn1 vcm vdd 0 mixer
XMQ2     rf2 lqp lqn qifp2 qifn2 vcm vdd 0 mixer
XSQ0     qifp0 qifn0 q0p q0n q0p q0n su ibq vdd 0 stage1
XSQ1     qifp1 qifn1 q1p q1n q1p q1n su ibq vdd 0 stage1
XSQ2     qifp2 qifn2 q2p q2n q2p q2n su ibq vdd 0 stage1
CWRF0    rf0 0 30f
CWRF1    rf1 0 30f
CWRF2    rf2 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp0) v(ifn0) v(ifp1) v(ifn1) v(ifp2) v(ifn2)
save v(qifp0) v(qifn0) v(qifp1) v(qifn1) v(qifp2) v(qifn2)
tran 2n 100n 0 25p
linearize v(ifp0) v(ifn0) v(ifp1) v(ifn1) v(ifp2) v(ifn2) v(qifp0) v(qifn0) v(qifp1) v(qifn1) v(qifp2) v(qifn2)
wrdata mixer_if.txt v(ifp0) v(ifn0) v(ifp1) v(ifn1) v(ifp2) v(ifn2) v(qifp0) v(qifn0) v(qifp1) v(qifn1) v(qifp2) v(qifn2)
.endc
.end
