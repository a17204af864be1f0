* ============================================================================
* stage2.spice : stage-two gain of 5 with DC servo
* ============================================================================
* Leaf cells come from the bench's includes.

.subckt stage2 INP INN OUTP OUTN FBP FBN YP YN FYP FYN SFP SFN CMO CMC SU IB VDD VSS

* ----------------------------------------------------------------------------
* Non-inverting amplifiers, gain 1 + R6/R5 = 5
* ----------------------------------------------------------------------------
XA2P   INP   MP    OUTP  IB  VDD VSS  opamp
XA2N   INN   MN    OUTN  IB  VDD VSS  opamp

* R6 20 kohm, R5 5 kohm
XR6P   FBP   MP    VSS  sky130_fd_pr__res_high_po w=0.35 l=19.13
XR5P   MP    FYP   VSS  sky130_fd_pr__res_high_po w=0.35 l=4.06
XR6N   FBN   MN    VSS  sky130_fd_pr__res_high_po w=0.35 l=19.13
XR5N   MN    FYN   VSS  sky130_fd_pr__res_high_po w=0.35 l=4.06

* ----------------------------------------------------------------------------
* DC servo, own and common-mode loops closed by the level above
* ----------------------------------------------------------------------------
XSV    FBP   FBN   YP    YN    SFP   SFN   CMO   CMC   CMREF SU IB VDD VSS  servo

* ----------------------------------------------------------------------------
* Common-mode reference, 2 x 2 Mohm from the inputs
* ----------------------------------------------------------------------------
* Two sections a side, since the reference carries only the slow common
* mode and every inner node costs the 900 MHz transients time.
XRFP1  INP   RFP1  VSS  sky130_fd_pr__res_high_po w=0.35 l=1000
XRFP2  RFP1  CMREF VSS  sky130_fd_pr__res_high_po w=0.35 l=1000

XRFN1  INN   RFN1  VSS  sky130_fd_pr__res_high_po w=0.35 l=1000
XRFN2  RFN1  CMREF VSS  sky130_fd_pr__res_high_po w=0.35 l=1000

* 10 pF puts the reference pole near 16 kHz
XCF    CMREF VSS   sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire load estimate
CWMP   MP    VSS   3f
CWMN   MN    VSS   3f
CWRF   CMREF VSS   5f

.ends stage2
