* Magic-style merged netlist of a two-port cell, written for the extraction tests
.subckt flat
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1 M=4
X1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X2 a_10_20# OUT sky130_fd_pr__cap_mim_m3_1 l=17.52 w=17.52
X3 a_10_20# VSS VSS sky130_fd_pr__res_high_po_0p35
+ l=250.26
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=17.52 w=17.52
X5 OUT OUT OUT VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=7.25 ps=51.45 w=10 l=1 M=2
C0 OUT VSS 12.5f
C1 IN a_10_20# 0.3f
.ends
