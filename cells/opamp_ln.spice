* ============================================================================
* opamp_ln.spice : stage-one low-noise two-stage Miller op-amp
* ============================================================================
* Two-stage Miller OTA: lvt PMOS input pair, source-degenerated lvt NMOS
* mirror load, lvt NMOS common-source output stage, MIM Miller capacitor
* with a poly nulling resistor.

.subckt opamp_ln INP INM OUT IB VDD VSS

* tail source
XMT   tail IB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58 m=58  $ 290 uA

* input pair
* Bodies stay at VDD, so the raised threshold lifts the pair's sources.
XM1   d1   INM  tail VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100 mult=100 $ gm 2.1 mS, 1500 um2 for flicker
XM2   x    INP  tail VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100 mult=100 $ gm 2.1 mS, 1500 um2 for flicker

* mirror load
* The mirror and M5 are lvt, and the degeneration drops only 0.11 V, so
* that both halves of the N-side pair keep 0.22 V from source to drain with
* the carrier's DC on their input (VCM - 170 mV at 1.62 V, fs and ff_hot).
* With 1.3 kohm the diode side kept 0.14 V and the op-amp's noise doubled
* there.
XM3   d1   d1   s3   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58 m=64 mult=64
XM4   x    d1   s4   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58 m=64 mult=64
XR3   s3   VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=2.22  $ 0.78 kohm, NMOS noise current cut by three
XR4   s4   VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=2.22  $ 0.78 kohm, NMOS noise current cut by three

* output stage
XM5   OUT  x    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4  $ gm 1.6 mS at 100 uA
XM6   OUT  IB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20  $ 100 uA

* compensation
XRZ   x    z    VSS  sky130_fd_pr__res_high_po w=1.41 l=3.145  $ 1 kohm, LHP zero
XCC   z    OUT  sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56  $ 10 pF, GBW about 30 MHz

.ends opamp_ln
