* ============================================================================
* stage2.spice : stage-two amplifier pair with DC servo
* ============================================================================
* Leaf cells come from the bench's includes.

.subckt stage2 INP INN OUTP OUTN FBP FBN YP YN FYP FYN SFP SFN CMO CMC SU IB VDD VSS

* ----------------------------------------------------------------------------
* Non-inverting amplifiers, gain 1 + R6/R5 = 3.71
* ----------------------------------------------------------------------------
XA2P   INP   MP    OUTP  IB  VDD VSS  opamp
XA2N   INN   MN    OUTN  IB  VDD VSS  opamp

* R6 18.26 kohm, R5 6.74 kohm. The 25 % LO adds about 3 dB of mixer gain,
* which stage two gives back (11.4 dB against 14.0 dB). The sum stays at
* 25 kohm, the op-amp's signed-off load, and the servo's swing rises by
* G2/(G2 - 1), from 1.25 to 1.37 times the differential DC.
XR6P   FBP   MP    VSS  sky130_fd_pr__res_high_po w=0.35 l=17.38
XR5P   MP    FYP   VSS  sky130_fd_pr__res_high_po w=0.35 l=5.81
XR6N   FBN   MN    VSS  sky130_fd_pr__res_high_po w=0.35 l=17.38
XR5N   MN    FYN   VSS  sky130_fd_pr__res_high_po w=0.35 l=5.81

* ----------------------------------------------------------------------------
* DC servo, own and common-mode loops closed by the level above
* ----------------------------------------------------------------------------
XSV    FBP   FBN   YP    YN    SFP   SFN   CMO   CMC   CMREF SU IB VDD VSS  servo

* ----------------------------------------------------------------------------
* Common-mode reference, 250 kohm from each input
* ----------------------------------------------------------------------------
* The midpoint of the inputs follows their common mode within 0.3 us
* (125 kohm and 1 pF), so the outputs keep unity common-mode gain through a
* supply step and power-up. It loads stage one's outputs by 500 kohm
* differential, 0.7 uA under the carrier.
XRFP   INP   CMREF VSS  sky130_fd_pr__res_high_po w=0.35 l=250
XRFN   INN   CMREF VSS  sky130_fd_pr__res_high_po w=0.35 l=250
XCF    CMREF VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire load estimate
CWMP   MP    VSS   3f
CWMN   MN    VSS   3f
CWRF   CMREF VSS   5f

.ends stage2
