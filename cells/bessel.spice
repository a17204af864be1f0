* ============================================================================
* bessel.spice : fourth-order Bessel low-pass filter, 2.83 MHz
* ============================================================================
* Two fully differential Akerberg-Mossberg biquads in cascade, the Q = 0.522
* pair first. In the differential loop the inverter becomes a crossing of
* the feedback wires. The damping resistor sits on the output integrator, so
* that at baseband only the input and feedback resistors and the first
* op-amp reach the low-pass output.
* Leaf cells come from the bench's includes.

* ----------------------------------------------------------------------------
* Biquad A, 4.08 MHz, Q 0.522
* ----------------------------------------------------------------------------
* H(s) = 1 / (1 + s R2 R3 C1 / RQ + s^2 R2 R3 C1 C2). With every resistor
* at 10 kohm, f0 = 1 / (2 pi R sqrt(C1 C2)) and Q = sqrt(C2 / C1) RQ / R.
* The capacitors hold the ideal ratio C1 / C2 = 1 / Q^2, scaled by 0.789,
* and RQ is 9.70 kohm. These predistort f0 and Q at tt for the op-amps'
* lag, which no inverter cancels in the differential loop. The values
* minimize the group-delay error with the filter's -3 dB point at 2.83 MHz,
* the middle of the corners' spread.

.subckt bessel_biquad_a INP INN A1P A1N F1P F1N A2P A2N F2P F2N VCM IB BT VDD VSS

* lossless integrator, feedback from the output crossed
XR1P  INP   S1M   VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XR1N  INN   S1P   VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XR3P  F2N   S1M   VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XR3N  F2P   S1P   VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XC1P  S1M   F1P        sky130_fd_pr__cap_mim_m3_1 w=54.18 l=54.18
XC1N  S1P   F1N        sky130_fd_pr__cap_mim_m3_1 w=54.18 l=54.18
X1    S1P   S1M   A1P  A1N  F1P  F1N  VCM  IB  BT  VDD  VSS  opamp_fd

* damped integrator
XR2P  F1P   S2M   VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XR2N  F1N   S2P   VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XRQP  F2P   S2M   VSS  sky130_fd_pr__res_high_po  w=0.35 l=8.78
XRQN  F2N   S2P   VSS  sky130_fd_pr__res_high_po  w=0.35 l=8.78
XC2P  S2M   F2P        sky130_fd_pr__cap_mim_m3_1 w=28.21 l=28.21
XC2N  S2P   F2N        sky130_fd_pr__cap_mim_m3_1 w=28.21 l=28.21
X2    S2P   S2M   A2P  A2N  F2P  F2N  VCM  IB  BT  VDD  VSS  opamp_fd

* bottom plates on the op-amp outputs, 12.4 aF/um2
CB1P  F1P   VSS   37f
CB1N  F1N   VSS   37f
CB2P  F2P   VSS   10f
CB2N  F2N   VSS   10f

* wire load estimate
CWS1P S1P   VSS   5f
CWS1M S1M   VSS   5f
CWS2P S2P   VSS   5f
CWS2M S2M   VSS   5f

.ends bessel_biquad_a

* ----------------------------------------------------------------------------
* Biquad B, 4.57 MHz, Q 0.806
* ----------------------------------------------------------------------------
* predistorted as biquad A: capacitors scaled by 0.926, RQ 7.81 kohm

.subckt bessel_biquad_b INP INN A1P A1N F1P F1N A2P A2N F2P F2N VCM IB BT VDD VSS

* lossless integrator, feedback from the output crossed
XR1P  INP   S1M   VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XR1N  INN   S1P   VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XR3P  F2N   S1M   VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XR3N  F2P   S1P   VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XC1P  S1M   F1P        sky130_fd_pr__cap_mim_m3_1 w=44.58 l=44.58
XC1N  S1P   F1N        sky130_fd_pr__cap_mim_m3_1 w=44.58 l=44.58
X1    S1P   S1M   A1P  A1N  F1P  F1N  VCM  IB  BT  VDD  VSS  opamp_fd

* damped integrator
XR2P  F1P   S2M   VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XR2N  F1N   S2P   VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XRQP  F2P   S2M   VSS  sky130_fd_pr__res_high_po  w=0.35 l=6.88
XRQN  F2N   S2P   VSS  sky130_fd_pr__res_high_po  w=0.35 l=6.88
XC2P  S2M   F2P        sky130_fd_pr__cap_mim_m3_1 w=35.90 l=35.90
XC2N  S2P   F2N        sky130_fd_pr__cap_mim_m3_1 w=35.90 l=35.90
X2    S2P   S2M   A2P  A2N  F2P  F2N  VCM  IB  BT  VDD  VSS  opamp_fd

* bottom plates on the op-amp outputs, 12.4 aF/um2
CB1P  F1P   VSS   25f
CB1N  F1N   VSS   25f
CB2P  F2P   VSS   16f
CB2N  F2N   VSS   16f

* wire load estimate
CWS1P S1P   VSS   5f
CWS1M S1M   VSS   5f
CWS2P S2P   VSS   5f
CWS2M S2M   VSS   5f

.ends bessel_biquad_b

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
.subckt bessel_bias BT VDD VSS

* 5 uA at tt through 126 kohm, (VDD - VSG) / R, for half of each tail
XMBT  BT    BT    VDD  VDD  sky130_fd_pr__pfet_01v8   w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XRBT  BT    VSS   VSS  sky130_fd_pr__res_high_po  w=0.35 l=125.7

* wire load estimate
CWBT  BT    VSS   20f
.ends bessel_bias

* ----------------------------------------------------------------------------
* Output pole
* ----------------------------------------------------------------------------
* 3 kohm per side and 2.7 pF across, 10 MHz with the pins' 1 pF. The output
* op-amp's impedance lets C2 feed biquad B's input through at 10 MHz, and
* the pole restores the rejection there at ff_hot. It also moves the -3 dB
* point down by 2 %, which the predistortion includes.

.subckt bessel_output INP INN OUTP OUTN VSS
XROP  INP   OUTP  VSS  sky130_fd_pr__res_high_po  w=0.35 l=2.05
XRON  INN   OUTN  VSS  sky130_fd_pr__res_high_po  w=0.35 l=2.05
XCOP  OUTP  OUTN       sky130_fd_pr__cap_mim_m3_1 w=25.64 l=25.64
XCON  OUTN  OUTP       sky130_fd_pr__cap_mim_m3_1 w=25.64 l=25.64

* bottom plates of the output capacitors, one on each side
CBOP  OUTP  VSS   8f
CBON  OUTN  VSS   8f
.ends bessel_output

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------

.subckt bessel INP INN OUTP OUTN VCM IB VDD VSS
XA    INP   INN   A1P  A1N  A1P  A1N  A2P  A2N  A2P  A2N  VCM IB BT VDD VSS  bessel_biquad_a
XB    A2P   A2N   B1P  B1N  B1P  B1N  B2P  B2N  B2P  B2N  VCM IB BT VDD VSS  bessel_biquad_b

* output pole
XOUT  B2P   B2N   OUTP OUTN VSS  bessel_output

* tail bias
XBT   BT    VDD   VSS  bessel_bias

* wire load estimate
CWAP  A2P   VSS   10f
CWAN  A2N   VSS   10f
.ends bessel
