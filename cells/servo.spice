* ============================================================================
* servo.spice : fully differential DC-cancellation integrator
* ============================================================================
* Fully differential two-stage Miller OTA with continuous-time common-mode
* feedback on the first-stage loads, wired as a differential Miller
* integrator. The outputs are crossed (YP is driven from the INP side of the
* first stage) so that YP rises while INP is above INN.

.subckt servo INP INN YP YN FBP FBN CMO CMC CMREF SU IB VDD VSS

* Multi-finger devices repeat m as mult, because the kit scales mismatch
* by 1/sqrt(l w mult) and m leaves mult at 1.

* ----------------------------------------------------------------------------
* Input resistors R2, 4 x 1.68 Mohm each
* ----------------------------------------------------------------------------
* 6.7 Mohm with C2 keeps (R6/R5)/(2 pi R2 C2) under 5 kHz at ff_hot. Four
* sections a side keep R2's body capacitance spread for the settling
* transient with few inner nodes.
XR2A1  INP   R2A1  VSS  sky130_fd_pr__res_high_po w=0.35 l=1686.0
XR2A2  R2A1  R2A2  VSS  sky130_fd_pr__res_high_po w=0.35 l=1686.0
XR2A3  R2A2  R2A3  VSS  sky130_fd_pr__res_high_po w=0.35 l=1686.0
XR2A4  R2A3  VGA   VSS  sky130_fd_pr__res_high_po w=0.35 l=1686.0

XR2B1  INN   R2B1  VSS  sky130_fd_pr__res_high_po w=0.35 l=1686.0
XR2B2  R2B1  R2B2  VSS  sky130_fd_pr__res_high_po w=0.35 l=1686.0
XR2B3  R2B2  R2B3  VSS  sky130_fd_pr__res_high_po w=0.35 l=1686.0
XR2B4  R2B3  VGB   VSS  sky130_fd_pr__res_high_po w=0.35 l=1686.0

* ----------------------------------------------------------------------------
* Speed-up path, 47 kohm with S2 at the virtual-ground end
* ----------------------------------------------------------------------------
* S2 on-resistance 1.3 kohm at ss_cold with its source at 0.56 V
XR2SA  INP   SWA   VSS  sky130_fd_pr__res_high_po w=0.35 l=46.27
XR2SB  INN   SWB   VSS  sky130_fd_pr__res_high_po w=0.35 l=46.27
XS2A  SWA  SU    VGA  VSS sky130_fd_pr__nfet_01v8     w=2.4   l=0.15 ad=0.696  as=0.696  pd=5.38   ps=5.38   m=1
XS2B  SWB  SU    VGB  VSS sky130_fd_pr__nfet_01v8     w=2.4   l=0.15 ad=0.696  as=0.696  pd=5.38   ps=5.38   m=1

* ----------------------------------------------------------------------------
* Integrating capacitors C2, 25 pF
* ----------------------------------------------------------------------------
* t2 = R2s C2 R5/R6 is 0.53 us at ss_cold with the 47 kohm R2s
XC2A   VGA   FBN   sky130_fd_pr__cap_mim_m3_1 w=110 l=110
XC2B   VGB   FBP   sky130_fd_pr__cap_mim_m3_1 w=110 l=110

* ----------------------------------------------------------------------------
* Current sources
* ----------------------------------------------------------------------------
* tail 60 uA, outputs 30 uA each, common-mode amplifier 10 uA
XM0   TAIL IB    VDD  VDD sky130_fd_pr__pfet_01v8     w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  m=12  mult=12
XM7   YP   IB    VDD  VDD sky130_fd_pr__pfet_01v8     w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  m=6   mult=6
XM8   YN   IB    VDD  VDD sky130_fd_pr__pfet_01v8     w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  m=6   mult=6
XM11  CTAIL IB   VDD  VDD sky130_fd_pr__pfet_01v8     w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  m=2   mult=2

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* gm 0.5 mS at 30 uA
XM1   D1   VGA   TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=30    l=1    ad=8.7    as=8.7    pd=60.58  ps=60.58  m=6   mult=6
XM2   D2   VGB   TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=30    l=1    ad=8.7    as=8.7    pd=60.58  ps=60.58  m=6   mult=6
* loads set by the common-mode loop, 8 kohm source resistors for noise
XM3   D1   CMC   S3   VSS sky130_fd_pr__nfet_01v8     w=15    l=1    ad=4.35   as=4.35   pd=30.58  ps=30.58  m=2   mult=2
XM4   D2   CMC   S4   VSS sky130_fd_pr__nfet_01v8     w=15    l=1    ad=4.35   as=4.35   pd=30.58  ps=30.58  m=2   mult=2
XRS3   S3    VSS   VSS  sky130_fd_pr__res_high_po w=0.35 l=7.07
XRS4   S4    VSS   VSS  sky130_fd_pr__res_high_po w=0.35 l=7.07

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* 30 uA each, sinks the 6 uA that R5 carries at full carrier
XM5   YP   D1    VSS  VSS sky130_fd_pr__nfet_01v8     w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  m=1
XM6   YN   D2    VSS  VSS sky130_fd_pr__nfet_01v8     w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  m=1

* ----------------------------------------------------------------------------
* Compensation, 3 kohm and 4 pF per side, 90 degrees in the own loop
* ----------------------------------------------------------------------------
XRZA   D1    CZA   VSS  sky130_fd_pr__res_high_po w=0.35 l=2
XRZB   D2    CZB   VSS  sky130_fd_pr__res_high_po w=0.35 l=2
XCCA   CZA   YP    sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XCCB   CZB   YN    sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* output common-mode sense, 100 kohm each
XRCA   YP    CMS   VSS  sky130_fd_pr__res_high_po w=0.35 l=99.5
XRCB   YN    CMS   VSS  sky130_fd_pr__res_high_po w=0.35 l=99.5

* Source resistors (20 kohm) hold the loop gain near one, so the common-mode
* loop crosses over below the differential one.
XRCS   CTAIL CSA   VSS  sky130_fd_pr__res_high_po w=0.35 l=19.13
XRCR   CTAIL CSB   VSS  sky130_fd_pr__res_high_po w=0.35 l=19.13
XM9   CMO  CMS   CSA  VDD sky130_fd_pr__pfet_01v8_lvt w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  m=1
XM10  CDR  CMREF CSB  VDD sky130_fd_pr__pfet_01v8_lvt w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  m=1
* CMO diode scaled 1:6 from the first-stage loads, source resistor to match
XM12  CMO  CMO   S12  VSS sky130_fd_pr__nfet_01v8     w=5     l=1    ad=1.45   as=1.45   pd=10.58  ps=10.58  m=1
XRS12  S12   VSS   VSS  sky130_fd_pr__res_high_po w=0.35 l=47.3
XM13  CDR  CDR   VSS  VSS sky130_fd_pr__nfet_01v8     w=5     l=1    ad=1.45   as=1.45   pd=10.58  ps=10.58  m=1

* ----------------------------------------------------------------------------
* Bottom plates
* ----------------------------------------------------------------------------
* The kit's MIM model has no bottom plate, so 12.4 aF/um2 of met3 to
* substrate is added: C2 (150 fF) on FBN and FBP, which the level above
* ties to the outputs, and the Miller capacitors (24 fF) on YP and YN.
CBC2A  FBN   VSS   150f
CBC2B  FBP   VSS   150f
CBCCA  YP    VSS   24f
CBCCB  YN    VSS   24f

* wire load estimate, the outputs run to R5 of both stage-two amplifiers
CWD1   D1    VSS   5f
CWD2   D2    VSS   5f
CWT    TAIL  VSS   5f
CWYP   YP    VSS   20f
CWYN   YN    VSS   20f
CWCS   CMS   VSS   5f

.ends servo
