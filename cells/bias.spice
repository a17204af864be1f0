* ============================================================================
* bias.spice : gate bias line and common-mode reference
* ============================================================================
.subckt bias IBIAS IB VCM VDD VSS

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
* 10 uA from the bench at 0.5 uA/um
XMREF  IBIAS  IBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=10 l=1 m=2 mult=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* IB filter
* ----------------------------------------------------------------------------
* 20 kohm and 3.9 pF, with the 20 pF of block gates, settle with a 0.42 us
* time constant. The capacitor returns to VDD because every gate on IB is
* referred to VDD, so a supply step moves IB with it. At power-up only the
* bench's 10 uA pulls the line away from VDD, so IB slews for about 1.5 us
* after a 1 us supply ramp before the time constant takes over.
XRIB  IBIAS  IB   VSS  sky130_fd_pr__res_high_po  w=0.35 l=19
XCIB  IB     VDD  sky130_fd_pr__cap_mim_m3_1    w=44 l=44

* ----------------------------------------------------------------------------
* VCM divider
* ----------------------------------------------------------------------------
* Four equal 45 kohm sections, three above and one below, give exactly
* VDD/4 at 10 uA.
XRCM1  VDD   CM1  VSS  sky130_fd_pr__res_high_po  w=0.35 l=44
XRCM2  CM1   CM2  VSS  sky130_fd_pr__res_high_po  w=0.35 l=44
XRCM3  CM2   VCM  VSS  sky130_fd_pr__res_high_po  w=0.35 l=44
XRCM4  VCM   VSS  VSS  sky130_fd_pr__res_high_po  w=0.35 l=44

* 10 pF bypass, 0.34 us with the divider's 34 kohm
XCCM  VCM  VSS  sky130_fd_pr__cap_mim_m3_1  w=31 l=31 m=5

* wire load estimate, IB runs to every block
CWIB   IB   VSS  50f
CWCM   VCM  VSS  20f

.ends bias
