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
* Two 5.5 Mohm sections per side (11 Mohm, at least 10 Mohm at ff_hot). The
* held-off node has no other DC path when the switch stays open. The element
* carries no signal, so it is split into two sections only, because every
* inner node slows the 900 MHz transients.
XRP1   IFP  BP1  VSS  sky130_fd_pr__res_high_po  w=0.35 l=5500
XRP2   BP1  VCM  VSS  sky130_fd_pr__res_high_po  w=0.35 l=5500

XRN1   IFN  BN1  VSS  sky130_fd_pr__res_high_po  w=0.35 l=5500
XRN2   BN1  VCM  VSS  sky130_fd_pr__res_high_po  w=0.35 l=5500

* wire load estimate
CWRF   RF   VSS  20f
CWLOP  LOP  VSS  10f
CWLON  LON  VSS  10f

.ends mixer
