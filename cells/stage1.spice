* ============================================================================
* stage1.spice : stage-one capacitive-feedback amplifier pair
* ============================================================================

.subckt stage1 INP INN OUTP OUTN FBP FBN SU IB VDD VSS

* amplifiers
XA1P  INP  vmp  OUTP IB VDD VSS opamp_ln
XA1N  INN  vmn  OUTN IB VDD VSS opamp_ln

* feedback capacitor Cf, P side (2 x 2.5 pF)
XCFP1  FBP  vmp  sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
XCFP2  FBP  vmp  sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21

* feedback resistor R1, P side (12 x 1 Mohm)
XR1P1   FBP   r1p1  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1P2   r1p1  r1p2  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1P3   r1p2  r1p3  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1P4   r1p3  r1p4  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1P5   r1p4  r1p5  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1P6   r1p5  r1p6  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1P7   r1p6  r1p7  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1P8   r1p7  r1p8  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1P9   r1p8  r1p9  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1P10  r1p9  r1p10 VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1P11  r1p10 r1p11 VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1P12  r1p11 vmp   VSS sky130_fd_pr__res_high_po w=0.35 l=1004

* speed-up path, P side
* R1s Cf is held to 0.14 us at ss_cold so that a 0.7 V excursion settles
* to 1 mV within 1 us. S1 sits at the inverting input, which stays near VCM,
* so it still conducts at the slow corner.
XR1SP FBP   swp   VSS sky130_fd_pr__res_high_po w=0.35 l=21.1  $ 22 kohm, R1s Cf 0.14 us at ss_cold
XS1P  swp   SU    vmp   VSS  sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ 1.05 kohm on at ss_cold

* feedback capacitor Cf, N side (2 x 2.5 pF)
XCFN1  FBN  vmn  sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
XCFN2  FBN  vmn  sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21

* feedback resistor R1, N side (12 x 1 Mohm)
XR1N1   FBN   r1n1  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1N2   r1n1  r1n2  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1N3   r1n2  r1n3  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1N4   r1n3  r1n4  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1N5   r1n4  r1n5  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1N6   r1n5  r1n6  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1N7   r1n6  r1n7  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1N8   r1n7  r1n8  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1N9   r1n8  r1n9  VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1N10  r1n9  r1n10 VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1N11  r1n10 r1n11 VSS sky130_fd_pr__res_high_po w=0.35 l=1004
XR1N12  r1n11 vmn   VSS sky130_fd_pr__res_high_po w=0.35 l=1004

* speed-up path, N side
XR1SN FBN   swn   VSS sky130_fd_pr__res_high_po w=0.35 l=21.1  $ 22 kohm, R1s Cf 0.14 us at ss_cold
XS1N  swn   SU    vmn   VSS  sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ 1.05 kohm on at ss_cold

* gain capacitor Cg between the inverting inputs (3 x 2.125 pF)
* Cg is 6.4 pF, below 1.5 Cf, because the op-amp input capacitance (about
* 2.2 pF to AC ground) adds to it in the differential gain.
XCG1  vmp  vmn  sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45
XCG2  vmp  vmn  sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45
XCG3  vmp  vmn  sky130_fd_pr__cap_mim_m3_1 w=32.45 l=32.45

* wire load estimate
CWP   vmp  VSS  5f
CWN   vmn  VSS  5f

.ends stage1
