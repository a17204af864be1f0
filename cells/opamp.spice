* ============================================================================
* opamp.spice : stage-two two-stage Miller op-amp
* ============================================================================
* Two-stage Miller OTA: pfet_01v8_lvt input pair, nfet_01v8_lvt mirror load,
* nfet_01v8_lvt common-source output stage, MIM Miller capacitor with a poly
* nulling resistor.

.subckt opamp INP INM OUT IB VDD VSS

* Multi-finger devices repeat m as mult, because the kit scales mismatch
* by 1/sqrt(l w mult) and m leaves mult at 1.

* ----------------------------------------------------------------------------
* Current sources
* ----------------------------------------------------------------------------
* tail 75 uA
XM0   TAIL IB   VDD  VDD sky130_fd_pr__pfet_01v8     w=10 l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 m=15  mult=15
* Output 70 uA. Under the carrier the N side sources 9 uA into R6, and a
* -30 dBm tag adds up to 25 uA peak into R6 and the filter's 10 kohm input.
* With 35 uA, stage two alone gave -41 dBc of third harmonic there at ff_hot.
XM7   OUT  IB   VDD  VDD sky130_fd_pr__pfet_01v8     w=10 l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 m=14  mult=14

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* gm 0.55 mS at 37 uA, wide for flicker noise
XM1   D1   INM  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7  as=8.7  pd=60.58 ps=60.58 m=8   mult=8
XM2   D2   INP  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7  as=8.7  pd=60.58 ps=60.58 m=8   mult=8

* Source resistors cut the mirror's thermal and flicker noise. The mirror
* and M6 are lvt, the mirror is wide and the resistors drop only 80 mV, so
* that both halves of the N-side pair keep 0.22 V from source to drain with
* the carrier's DC on their input (VCM - 170 mV at 1.62 V, fs and ff_hot).
XM3   D1   D1   S3   VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=8   mult=8
XM4   D2   D1   S4   VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=8   mult=8
* 2.2 kohm
XRS3  S3   VSS  VSS      sky130_fd_pr__res_high_po   w=0.35 l=1.25
XRS4  S4   VSS  VSS      sky130_fd_pr__res_high_po   w=0.35 l=1.25

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* Short rather than wide, so that D2 sits below D1 with little gate
* capacitance on D2, whose pole sets the common-mode loop's margin. Two
* fingers carry twice the current at the same gate voltage.
XM6   OUT  D2   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2   mult=2

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* 8 kohm nulling resistor, 2.6 pF Miller capacitor. Stage two's feedback
* factor of 0.27 (gain 3.7) and the carrier's 170 mV of input common mode
* left 47.6 degrees at ff_hot with 4 kohm and 1.85 pF; these give at least
* 94 degrees at every corner with the filter's 10 kohm input as the load.
XRZ   D2   CZ   VSS      sky130_fd_pr__res_high_po   w=0.35 l=6
XCC   CZ   OUT           sky130_fd_pr__cap_mim_m3_1  w=36 l=36

* Miller capacitor's bottom plate, 12.4 aF/um2 of met3, which the kit's
* MIM model leaves out
CBCC  OUT  VSS  16f

* wire load estimate
CWD1  D1   VSS  5f
CWD2  D2   VSS  5f
CWT   TAIL VSS  5f
CWO   OUT  VSS  10f

.ends opamp
