* ============================================================================
* bias.spice : gate bias lines and common-mode reference
* ============================================================================
.subckt bias IBIAS IBI IBQ VCM VDD VSS

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
* 10 uA from the bench at 0.5 uA/um
XMREF  IBIAS  IBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8  w=10 l=1 m=2 mult=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* IB filters, one per path
* ----------------------------------------------------------------------------
* Each path takes its own filtered line from the one diode. A path's line
* then settles with the signed-off time constant, where one shared line
* would carry twice the gates and double it, and an edge coupled into one
* path's gates reaches the other only through the diode's low impedance.
* 20 kohm and 3.9 pF, with the 20 pF of one path's gates, settle with a
* 0.42 us time constant. The capacitor returns to VDD because every gate on
* IB is referred to VDD, so a supply step moves IB with it. At power-up
* only the bench's 10 uA pulls the line away from VDD, so IB slews for
* about 1.5 us after a 1 us supply ramp before the time constant takes over.
XRIBI  IBIAS  IBI  VSS  sky130_fd_pr__res_high_po  w=0.35 l=19
XCIBI  IBI    VDD  sky130_fd_pr__cap_mim_m3_1    w=44 l=44
XRIBQ  IBIAS  IBQ  VSS  sky130_fd_pr__res_high_po  w=0.35 l=19
XCIBQ  IBQ    VDD  sky130_fd_pr__cap_mim_m3_1    w=44 l=44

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

* ----------------------------------------------------------------------------
* Bottom plates and wires
* ----------------------------------------------------------------------------
* The kit's MIM model has no bottom plate, so 12.4 aF/um2 of met3 to
* substrate is added on the bottom-plate node. The IB filters' plates sit
* on VDD (24 fF each) and the VCM bypass's on VSS.
CBIBI  VDD  VSS  24f
CBIBQ  VDD  VSS  24f

* IB runs to every block of its path, VCM to both mixers
CWIBI  IBI  VSS  50f
CWIBQ  IBQ  VSS  50f
CWCM   VCM  VSS  40f

.ends bias
