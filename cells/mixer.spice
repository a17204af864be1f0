* ============================================================================
* mixer.spice : single-balanced passive mixer, voltage mode
* ============================================================================
.subckt mixer RF LOP LON IFP IFN VCM VDD VSS

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* 9 x 5 um: 25 ohm at VCM = VDD/4 with the gate at VDD, 67 fF on the LO pin
XM1  IFP  LOP  RF  VSS  sky130_fd_pr__nfet_01v8  w=5 l=0.15 m=9 mult=9
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2  IFN  LON  RF  VSS  sky130_fd_pr__nfet_01v8  w=5 l=0.15 m=9 mult=9
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Hold capacitors
* ----------------------------------------------------------------------------
* 19.4 pF each, 1.5 ns with the source and switch. The bottom plates sit
* on VSS, so they need no estimate.
XCIFP  IFP  VSS  sky130_fd_pr__cap_mim_m3_1  w=31 l=31 m=10
XCIFN  IFN  VSS  sky130_fd_pr__cap_mim_m3_1  w=31 l=31 m=10

* ----------------------------------------------------------------------------
* IF bias elements
* ----------------------------------------------------------------------------
* Ten 1.1 Mohm sections per side (11 Mohm, at least 10 Mohm at ff_hot). The
* held-off node has no other DC path when the switch stays open.
XRP1   IFP  BP1  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRP2   BP1  BP2  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRP3   BP2  BP3  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRP4   BP3  BP4  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRP5   BP4  BP5  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRP6   BP5  BP6  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRP7   BP6  BP7  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRP8   BP7  BP8  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRP9   BP8  BP9  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRP10  BP9  VCM  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100

XRN1   IFN  BN1  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRN2   BN1  BN2  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRN3   BN2  BN3  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRN4   BN3  BN4  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRN5   BN4  BN5  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRN6   BN5  BN6  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRN7   BN6  BN7  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRN8   BN7  BN8  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRN9   BN8  BN9  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100
XRN10  BN9  VCM  VSS  sky130_fd_pr__res_high_po  w=0.35 l=1100

* wire load estimate
CWRF   RF   VSS  20f
CWLOP  LOP  VSS  10f
CWLON  LON  VSS  10f

.ends mixer
