* ============================================================================
* swdrv.spice : two-inverter buffer for the speed-up switch gates
* ============================================================================
.subckt swdrv SPEEDUP SU VDD VSS

* ----------------------------------------------------------------------------
* Input inverter
* ----------------------------------------------------------------------------
* about 3 fF at SPEEDUP
XMN1  MID  SPEEDUP  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1  MID  SPEEDUP  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.2 l=0.15
+ ad=0.348 as=0.348 pd=2.98 ps=2.98

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------
* 0.6 ns edges into 0.22 pF at tt, 0.9 ns at ss_cold
XMN2  SU   MID      VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2  SU   MID      VDD  VDD  sky130_fd_pr__pfet_01v8  w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends swdrv
