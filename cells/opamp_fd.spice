* ============================================================================
* opamp_fd.spice : fully differential class-AB op-amp of the Bessel filter
* ============================================================================
* Two-stage Miller OTA: pfet_01v8_lvt input pair, nfet_01v8 loads set by a
* continuous-time common-mode loop, class-AB output stages whose PMOS gates
* are capacitively coupled from the first-stage outputs (quasi-floating gates
* biased from IB through poly resistors), MIM Miller capacitors with poly
* nulling resistors. FBP and FBN are the network side of the outputs, where
* the common-mode loop senses them.

.subckt opamp_fd INP INM OUTP OUTN FBP FBN CMREF IB BT VDD VSS

* Multi-finger devices repeat m as mult, because the kit scales mismatch
* by 1/sqrt(l w mult) and m leaves mult at 1.

* ----------------------------------------------------------------------------
* Current sources
* ----------------------------------------------------------------------------
* Tail 40 uA, common-mode amplifier 20 uA, each half from IB and half from
* BT. BT's current follows VDD and the poly resistors, so the gain-bandwidth
* tracks the filter's RC over the corners instead of falling at ff_hot,
* where gm drops with temperature while RC is lowest. Both tails split
* alike, which keeps the common-mode loop's mirror ratio exact.
XM0   TAIL  IB    VDD   VDD sky130_fd_pr__pfet_01v8     w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 m=4 mult=4
XM0T  TAIL  BT    VDD   VDD sky130_fd_pr__pfet_01v8     w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 m=4 mult=4
XM11  CTAIL IB    VDD   VDD sky130_fd_pr__pfet_01v8     w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 m=2 mult=2
XM11T CTAIL BT    VDD   VDD sky130_fd_pr__pfet_01v8     w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 m=2 mult=2

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* gm 0.32 mS at 20 uA, wide for flicker noise
XM1   D1    INM   TAIL  VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1   ad=8.7  as=8.7  pd=60.58 ps=60.58 m=4 mult=4
XM2   D2    INP   TAIL  VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1   ad=8.7  as=8.7  pd=60.58 ps=60.58 m=4 mult=4

* Loads set by the common-mode loop, 10 kohm source resistors for noise.
* Short, so that their gates put no low pole in the common-mode loop.
XM3   D1    CMC   S3    VSS sky130_fd_pr__nfet_01v8     w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XM4   D2    CMC   S4    VSS sky130_fd_pr__nfet_01v8     w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XRS3  S3    VSS   VSS       sky130_fd_pr__res_high_po   w=0.35 l=9.08
XRS4  S4    VSS   VSS       sky130_fd_pr__res_high_po   w=0.35 l=9.08

* ----------------------------------------------------------------------------
* Output stages
* ----------------------------------------------------------------------------
* 30 uA each at rest. D1 drives OUTN, so INP rising lifts OUTP.
XM5   OUTN  D1    VSS   VSS sky130_fd_pr__nfet_01v8     w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58 m=1
XM6   OUTP  D2    VSS   VSS sky130_fd_pr__nfet_01v8     w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58 m=1
XM7   OUTN  G7    VDD   VDD sky130_fd_pr__pfet_01v8     w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 m=6 mult=6
XM8   OUTP  G8    VDD   VDD sky130_fd_pr__pfet_01v8     w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 m=6 mult=6

* Each PMOS gate follows its NMOS gate through 2 pF and rests at IB through
* 500 kohm. The 1 us time constant lets a power-up transient settle, so the
* stage is class A below about 100 kHz.
XCB7  D1    G7                  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
XCB8  D2    G8                  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
XRB7  IB    G7    VSS           sky130_fd_pr__res_high_po   w=0.35 l=502
XRB8  IB    G8    VSS           sky130_fd_pr__res_high_po   w=0.35 l=502

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* 0.53 pF and 3.9 kohm: 68 MHz at tt, and at least 62 degrees in every
* loop of the filter at tt, ss_cold and ff_hot (58.7 at the crossed
* ss_cold_lv_rclow)
XRZ1  D1    CZ1   VSS           sky130_fd_pr__res_high_po   w=0.35 l=3
XRZ2  D2    CZ2   VSS           sky130_fd_pr__res_high_po   w=0.35 l=3
XCC1  CZ1   OUTN                sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCC2  CZ2   OUTP                sky130_fd_pr__cap_mim_m3_1  w=16 l=16

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* output common-mode sense on the network side, 100 kohm each
XRCP  FBP   CMS   VSS           sky130_fd_pr__res_high_po   w=0.35 l=99.5
XRCN  FBN   CMS   VSS           sky130_fd_pr__res_high_po   w=0.35 l=99.5

* 7 kohm source resistors hold the common-mode loop's crossover near 10 MHz
XRCS  CTAIL CSA   VSS           sky130_fd_pr__res_high_po   w=0.35 l=6.07
XRCR  CTAIL CSB   VSS           sky130_fd_pr__res_high_po   w=0.35 l=6.07
XM9   CMC   CMS   CSA   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 m=2 mult=2
XM10  CDR   CMREF CSB   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 m=2 mult=2
* Load diodes, half the first-stage loads with twice their source
* resistor. The diode on CDR holds both halves at one drain voltage, since
* with its drain at VSS the reference half ran 1 uA above the sense half and
* put the outputs 20 mV below CMREF.
XM12  CMC   CMC   S12   VSS sky130_fd_pr__nfet_01v8     w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XRS12 S12   VSS   VSS       sky130_fd_pr__res_high_po   w=0.35 l=19.13
XM13  CDR   CDR   S13   VSS sky130_fd_pr__nfet_01v8     w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XRS13 S13   VSS   VSS       sky130_fd_pr__res_high_po   w=0.35 l=19.13

* ----------------------------------------------------------------------------
* Bottom plates and wires
* ----------------------------------------------------------------------------
* The kit's MIM model has no bottom plate, so 12.4 aF/um2 of met3 to
* substrate is added: the Miller capacitors' on the outputs and the coupling
* capacitors' on D1 and D2.
CBCC1 OUTN  VSS   3f
CBCC2 OUTP  VSS   3f
CBCB7 D1    VSS   12f
CBCB8 D2    VSS   12f

* wire load estimate
CWD1  D1    VSS   5f
CWD2  D2    VSS   5f
CWT   TAIL  VSS   5f
CWOP  OUTP  VSS   10f
CWON  OUTN  VSS   10f
CWCS  CMS   VSS   5f

.ends opamp_fd
