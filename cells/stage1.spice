* ============================================================================
* stage1.spice : stage-one capacitive-feedback amplifier pair
* ============================================================================

.subckt stage1 INP INN OUTP OUTN FBP FBN SU IB VDD VSS

* amplifiers
XA1P  INP  vmp  OUTP IB VDD VSS opamp_ln
XA1N  INN  vmn  OUTN IB VDD VSS opamp_ln

* feedback capacitor Cf, P side (8 x 0.626 pF)
* The top plate (vmp) of each unit MIM is written first.
XCFP1  vmp  FBP  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFP2  vmp  FBP  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFP3  vmp  FBP  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFP4  vmp  FBP  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFP5  vmp  FBP  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFP6  vmp  FBP  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFP7  vmp  FBP  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFP8  vmp  FBP  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52

* feedback resistor R1, P side (48 strips of 244 kohm)
* 11.72 Mohm in all, equal to 12 sections of l=1004 at tt.
XR1P1   FBP    r1p1   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P2   r1p1   r1p2   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P3   r1p2   r1p3   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P4   r1p3   r1p4   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P5   r1p4   r1p5   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P6   r1p5   r1p6   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P7   r1p6   r1p7   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P8   r1p7   r1p8   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P9   r1p8   r1p9   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P10  r1p9   r1p10  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P11  r1p10  r1p11  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P12  r1p11  r1p12  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P13  r1p12  r1p13  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P14  r1p13  r1p14  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P15  r1p14  r1p15  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P16  r1p15  r1p16  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P17  r1p16  r1p17  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P18  r1p17  r1p18  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P19  r1p18  r1p19  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P20  r1p19  r1p20  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P21  r1p20  r1p21  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P22  r1p21  r1p22  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P23  r1p22  r1p23  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P24  r1p23  r1p24  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P25  r1p24  r1p25  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P26  r1p25  r1p26  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P27  r1p26  r1p27  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P28  r1p27  r1p28  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P29  r1p28  r1p29  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P30  r1p29  r1p30  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P31  r1p30  r1p31  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P32  r1p31  r1p32  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P33  r1p32  r1p33  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P34  r1p33  r1p34  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P35  r1p34  r1p35  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P36  r1p35  r1p36  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P37  r1p36  r1p37  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P38  r1p37  r1p38  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P39  r1p38  r1p39  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P40  r1p39  r1p40  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P41  r1p40  r1p41  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P42  r1p41  r1p42  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P43  r1p42  r1p43  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P44  r1p43  r1p44  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P45  r1p44  r1p45  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P46  r1p45  r1p46  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P47  r1p46  r1p47  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1P48  r1p47  vmp    VSS sky130_fd_pr__res_high_po w=0.35 l=250.26

* speed-up path, P side
* R1s Cf is held to 0.14 us at ss_cold so that a 0.7 V excursion settles
* to 1 mV within 1 us. S1 sits at the inverting input, which stays near VCM,
* so it still conducts at the slow corner.
XR1SP FBP   swp   VSS sky130_fd_pr__res_high_po w=0.35 l=21.1  $ 22 kohm, R1s Cf 0.14 us at ss_cold
XS1P  swp   SU    vmp   VSS  sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ 1.05 kohm on at ss_cold

* feedback capacitor Cf, N side (8 x 0.626 pF)
* The top plate (vmn) of each unit MIM is written first.
XCFN1  vmn  FBN  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFN2  vmn  FBN  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFN3  vmn  FBN  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFN4  vmn  FBN  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFN5  vmn  FBN  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFN6  vmn  FBN  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFN7  vmn  FBN  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCFN8  vmn  FBN  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52

* feedback resistor R1, N side (48 strips of 244 kohm)
* 11.72 Mohm in all, equal to 12 sections of l=1004 at tt.
XR1N1   FBN    r1n1   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N2   r1n1   r1n2   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N3   r1n2   r1n3   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N4   r1n3   r1n4   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N5   r1n4   r1n5   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N6   r1n5   r1n6   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N7   r1n6   r1n7   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N8   r1n7   r1n8   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N9   r1n8   r1n9   VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N10  r1n9   r1n10  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N11  r1n10  r1n11  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N12  r1n11  r1n12  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N13  r1n12  r1n13  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N14  r1n13  r1n14  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N15  r1n14  r1n15  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N16  r1n15  r1n16  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N17  r1n16  r1n17  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N18  r1n17  r1n18  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N19  r1n18  r1n19  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N20  r1n19  r1n20  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N21  r1n20  r1n21  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N22  r1n21  r1n22  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N23  r1n22  r1n23  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N24  r1n23  r1n24  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N25  r1n24  r1n25  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N26  r1n25  r1n26  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N27  r1n26  r1n27  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N28  r1n27  r1n28  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N29  r1n28  r1n29  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N30  r1n29  r1n30  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N31  r1n30  r1n31  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N32  r1n31  r1n32  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N33  r1n32  r1n33  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N34  r1n33  r1n34  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N35  r1n34  r1n35  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N36  r1n35  r1n36  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N37  r1n36  r1n37  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N38  r1n37  r1n38  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N39  r1n38  r1n39  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N40  r1n39  r1n40  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N41  r1n40  r1n41  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N42  r1n41  r1n42  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N43  r1n42  r1n43  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N44  r1n43  r1n44  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N45  r1n44  r1n45  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N46  r1n45  r1n46  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N47  r1n46  r1n47  VSS sky130_fd_pr__res_high_po w=0.35 l=250.26
XR1N48  r1n47  vmn    VSS sky130_fd_pr__res_high_po w=0.35 l=250.26

* speed-up path, N side
XR1SN FBN   swn   VSS sky130_fd_pr__res_high_po w=0.35 l=21.1  $ 22 kohm, R1s Cf 0.14 us at ss_cold
XS1N  swn   SU    vmn   VSS  sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ 1.05 kohm on at ss_cold

* gain capacitor Cg between the inverting inputs (10 x 0.626 pF)
* Cg is 6.26 pF, 1.25 Cf, because the op-amp input capacitance (about
* 2.2 pF to AC ground) adds to it in the differential gain. Half of the
* units face each way, so that both inputs see the same bottom plate.
XCG1  vmp  vmn  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCG2  vmp  vmn  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCG3  vmp  vmn  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCG4  vmp  vmn  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCG5  vmp  vmn  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCG6  vmn  vmp  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCG7  vmn  vmp  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCG8  vmn  vmp  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCG9  vmn  vmp  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52
XCG10 vmn  vmp  sky130_fd_pr__cap_mim_m3_1 w=17.52 l=17.52

.ends stage1
