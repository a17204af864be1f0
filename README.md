# isar-carrier

isar-carrier is one channel (I) of the 900 MHz direct-conversion receive
baseband of a UHF RFID reader, on SKY130 (sky130A, 1.8 V devices only). A
single-balanced passive mixer in voltage mode feeds a two-stage
series-feedback DC-cancellation amplifier. Stage one buffers the mixer with
a capacitive gain of 4 and passes the carrier leakage's DC at unity gain.
Stage two, with a gain of 5, subtracts that DC through a Miller-integrator
servo. Speed-up switches, timed by a small SystemVerilog counter, bypass the
large resistors for 5 us at the start of the receive phase. The channel's
main figure is its input-referred noise at 200 kHz (12 nV/rtHz at most)
while a -5 dBm carrier sits at DC.

## 1 Block diagram and pins

```
               LOP       LON            SPEEDUP -> swdrv -> SU (gates of S1 and S2)
                |         |
 RF ---+------ M1 ---+    |
       |        |    +-- M2
       Rb      IFP        IFN           each IF node: Cif to VSS, 11 Mohm to VCM
       |        |          |
     VDD/4   (+)A1P     (+)A1N          stage one: Cf and R1 || (R1s + S1) from each
                |          |            output to its (-) input, Cg between the two
              OUTP1      OUTN1          (-) inputs
                |          |
             (+)A2P     (+)A2N          stage two: R6 from each output to its (-)
                |          |            input, R5 from (-) to YP or YN
              OUTP       OUTN
                |          |
                +-- servo -+            R2 || (R2s + S2) in, C2 feedback,
                   YP   YN              outputs crossed so that the loop is negative
```

The channel's pins and the counter's ports are listed below. The LO, the
clock and the 10 uA bias reference come from outside the IP.

| pin | direction | function |
|---|---|---|
| RF | in | RF input, AC-coupled off chip, 50 ohm source; biased to VDD/4 inside by its own divider (20 kohm) |
| LOP, LON | in | 900 MHz complementary LO, rail to rail, 50 % duty |
| OUTP, OUTN | out | differential baseband output, DC cancelled |
| SPEEDUP | in | speed-up window from the counter (high closes S1 and S2) |
| IBIAS | in | 10 uA drawn out of the pin sets every bias current |
| VDD, VSS | supply | 1.62 to 1.98 V |

| port | direction | function |
|---|---|---|
| CLK | in | 8 MHz clock |
| RST_N | in | asynchronous reset, active low; SPEEDUP is asserted while it is low |
| RX_EN | in | receive enable, synchronous to CLK; each rising edge starts a window |
| SU_LEN[5:0] | in | window length in clock cycles, 40 gives 5 us, at most 48 |
| SPEEDUP | out | asserted for SU_LEN cycles after reset and after each rising RX_EN |

## 2 Operating conditions

The channel works from one supply and takes its LO, clock and bias
reference from outside, as the table below gives them.

| item | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| LO | 900 MHz, complementary rail-to-rail pair, 50 % duty, 100 ps edges |
| clock CLK | 8 MHz; SU_LEN = 40 gives the 5 us window, 48 at most |
| bias reference | 10 uA drawn out of IBIAS |
| RF coupling | 82 pF on the board (2.2 ohm at 900 MHz); RF is biased at VDD/4 inside by its own divider |
| power-up | VCM settles within 1 mV in 4 us and the output common mode in about 80 us (76 us at tt) |

Power levels are referred to 50 ohm at the RF pin and assume a matched
input: a level is the voltage that a matched 50 ohm port puts on the pin,
which is the source's open-circuit voltage at the high-impedance pin. A
-5 dBm carrier is then 178 mV peak, and at the worst LO phase each mixer
output carries (2/pi)(178 mV) = 113 mV of DC. An unterminated 50 ohm source
would put twice that voltage on the pin. The tag tone of the conversion
bench is -40 dBm (3.16 mV peak), where the gain still equals its
small-signal value within 0.02 dB (scratch conversion runs at -40 and
-50 dBm, tt, schematic core).

## 3 Results

The table below is taken from the sign-off run of `.ci/run` on a clean
clone of the final commit, at tt, ss_cold and ff_hot, with 16 fixed-seed
mismatch samples at tt for the settling row. Stage one is simulated as the
extraction of its drawn layout (build/extracted/stage1.spice); the mixer,
stage two, the servo, the bias and the switch driver are schematics with
estimated wire loads. Model figures come from the Python model in
`model/`, whose parameters come from block runs at the same corner. Both
configurations ended in SIGNOFF PASS, and `signoff/pending` is empty. The
datasheet, doc/datasheet.rst, gives the same run in full.

| row | limit | worst | unit | where | from |
|---|---|---|---|---|---|
| conversion gain at 500 kHz, under the -5 dBm carrier | 25 to 33 | 28.72 (most 29.01) | dB | ff_hot | extracted core |
| main function at tt (conversion gain) | 25 to 33 | 28.83 | dB | tt | extracted core |
| small-signal gain drop under the -5 dBm carrier | at most 1 | 0.043 | dB | ss_cold | extracted core |
| differential output 8 us after receive start | at most 20 | 0.62 | mV | ff_hot | extracted core |
| the same under device mismatch (16 samples) | at most 20 | 3.05 | mV | tt sample 10 | extracted core |
| passband flatness, 20 kHz to 2 MHz | at most 3 | 0.53 | dB | ss_cold | extracted core |
| input-referred noise at 200 kHz (.noise estimate) | at most 12 | 10.06 | nV/rtHz | ff_hot | extracted core |
| smallest phase margin of every op-amp loop | at least 55 | 58.8 | deg | ff_hot | extracted core |
| supply power | at most 4 | 2.10 | mW | tt | extracted core |
| stage one's own loops (signoff/stage1.toml) | at least 55 | 62.0 | deg | ff_hot | extracted core |
| model against transistors, gain at 500 kHz | at most 1 | 0.027 | dB | ss_cold | model |
| sensitivity at 10 dB SNR in 250 kHz, -5 dBm carrier (stretch) | at most -70 | -78.7 | dBm | ff_hot | model |
| counter bench failures, reset test unknown outputs | 0 | 0, 0 | | | RTL |
| counter flow violations | 0 | 0 | | | routed counter |
| counter setup and hold slack, slow and fast corners | at least 0 | 72.2, 0.477, 74.0, 0.313 | ns | | routed counter |
| stage-one core DRC (KLayout and Magic), LVS (netgen) | clean | clean | | | layout |

The noise figure is a .noise estimate with the P switch held on, because
ngspice has no periodic noise analysis. Every loop is analysed at the
quiescent point and at the carrier's operating point. The transient
figures rest on a 25 ps step limit, and two runs that differ only in the
clock's edges agree within 0.001 dB on the gain (doc/design_notes.rst,
section 5). The same benches also meet every row at eight crossed corners
(`make crossed`, section 7 of the design notes). The model's sensitivity is
set by the carrier's residual LO phase noise; without it the model reads
-85.8 to -89.3 dBm.

The drawn stage-one core measures 177.0 by 639.3 um (0.113 mm2). Its two
op-amps mirror about the core's axis over the feedback network. The
network holds Cf and Cg as one common-centroid array of 0.625 pF MIM units
inside a ring of dummies, R1 as interleaved strips with dummy strips at the
edges, and S1 and R1s on either side of SU, which runs on the axis between
grounded walls. The picture below is made by `make picture`.

![stage-one core](doc/stage1_layout.png)

## 4 Use

The project needs these tools on the machine: `signoff` (the sign-off
command, which runs the benches at every corner, checks the drawn core's
DRC and LVS, and judges each figure against the specification's limits),
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout
with its Python module (found through `$PYTHON_EXE`), OpenROAD with Yosys
(read_slang built in) and OpenROAD-flow-scripts under `$FLOW_HOME`, GNU
time, Python 3 with NumPy and pytest, and the SKY130 PDK under
`$PDK_ROOT`. The plots of the datasheet also need matplotlib. Only a run
whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure is on the list of open items in `signoff/pending`.

The make targets are listed below. Each one that simulates builds the
counter for d_cosim and the drawn core with its extraction first. The
targets marked *record* run outside CI and keep their log in
build/records, failures too.

| command | what it does |
|---|---|
| `make test` | the CI command: unit tests, `signoff run` on every configuration in `signoff/`, and the open items |
| `make typical` | runs the channel's benches (conversion, ac, noise, stability, power) at the typical corner and prints every figure |
| `make layout` | draws the stage-one core (build/gds/stage1.gds) and extracts it with its parallel fingers merged (build/extracted/stage1.spice) |
| `make picture` | renders the core to doc/stage1_layout.png |
| `make crossed` | runs ac, noise, stability and power at eight crossed corners and settle at two, outside CI |
| `make carrier` | runs the conversion bench with the carrier at -5, -2, 0 and +1 dBm at tt and ss_cold, outside CI |
| `make curves` | record: the model's gain and noise from 1 kHz to 10 MHz at the three corners |
| `make sensitivity` | record: the model's sensitivity with the carrier from -20 to +1 dBm at the three corners |
| `make offsets` | record: the model's output offset over 16 mismatch samples at tt |
| `make settling` | record: the settle bench at its worst corner (ff_hot) |
| `make plots` | the datasheet's curves (doc/gain_noise.png, doc/sensitivity.png, doc/settling.png) from the records |

## 5 Files

The repository is laid out by the usual design-flow folders.

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block: mixer, opamp_ln, stage1, opamp, servo, stage2, bias, swdrv, channel |
| `layout/` | the klayout.db script of the stage-one core (`stage1.py` with its op-amp and network parts), its extraction (`extract.py`) and its picture |
| `rtl/` | `speedup_counter.sv`, the speed-up window counter |
| `flow/` | the counter's settings, constraints and final checks for the stock OpenROAD flow |
| `model/` | `channel.py`, the model of gain, noise, offset and sensitivity |
| `benches/` | ngspice decks of the specification's rows and `measure.py`, which turns their data files into figures; `model.py` with its decks in `model/`; `logic.py` with the counter's testbenches in `logic/`; `flow.py`, which runs the flow and reads its reports |
| `signoff/` | `isar.toml` (channel), `stage1.toml` (drawn core), their locked limits and the open items `pending` |
| `sweeps/` | `crossed.toml`, the crossed corners, and `model.toml`, the model's block runs for the records, which CI does not run |
| `tests/` | unit tests of the measurements, the model, the extraction and the counter's and flow's report readers; `tests/cases/` holds the project's own test inputs, `tests/faults/` the planted faults |
| `doc/` | `datasheet.rst`, `design_review.rst` (review findings and their coverage), `design_notes.rst` (design failures, run times, records), the curves and their generator `plots.py`, and the layout picture |
