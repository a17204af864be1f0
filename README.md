# isar-carrier

isar-carrier is the 900 MHz direct-conversion quadrature receive baseband
of a UHF RFID reader, on SKY130 (sky130A, 1.8 V devices only). One RF pin
feeds two identical paths, I and Q, driven by a non-overlapping four-phase
LO. Each path is a single-balanced passive mixer in voltage mode and a
two-stage series-feedback DC-cancellation amplifier. Stage one buffers the
mixer with a capacitive gain of 4 and passes the carrier leakage's DC at
unity gain. Stage two, with a gain of 3.7, subtracts that DC through a
Miller-integrator servo. Speed-up switches, timed by a small SystemVerilog
counter, bypass the large resistors for 5 us at the start of the receive
phase. The main figure of each path is its input-referred noise at 200 kHz
(12 nV/rtHz at most) while a -5 dBm carrier sits at DC.

## 1 Block diagram and pins

```
                 LOIP  LOIN                      LOQP  LOQN
                   |     |                         |     |
 RF --+--------- mixer I --- stage one --- stage two --- IOUTP, IOUTN
      |                        (gain 4)    (gain 3.7, servo)
    rfbias
   (VDD/4)
      +--------- mixer Q --- stage one --- stage two --- QOUTP, QOUTN
                   |     |
                 LOQP  LOQN

 IBIAS -> bias (VCM, one IB line per path)      SPEEDUP -> swdrv -> SU (S1, S2 of both paths)

 LO phases, each high for 22 % of the 1.11 ns period at half swing:
   LOIP  _|~|______________
   LOQP  _____|~|__________
   LOIN  _________|~|______
   LOQN  _____________|~|__
```

Each path is the cell `channel`: the mixer (two nfet switches, 19.4 pF
hold capacitors, 11 Mohm bias elements to VCM), stage one (two opamp_ln
with Cf, Cg, R1 and the speed-up path R1s with S1, drawn and extracted),
and stage two (two opamp with R6 and R5, and the servo with R2, C2 and the
speed-up path R2s with S2). The top cell `receiver` holds both paths, the
shared bias block, the RF pin's divider and the switch driver. Its pins and
the counter's ports are listed below. The LO, the clock and the 10 uA bias
reference come from outside the IP.

| pin | direction | function |
|---|---|---|
| RF | in | RF input, AC-coupled off chip, 50 ohm source; biased to VDD/4 inside by its own divider (20 kohm) |
| LOIP, LOQP, LOIN, LOQN | in | 900 MHz four-phase LO, rail to rail, each high for a quarter period in that order (22 % at half swing) |
| IOUTP, IOUTN | out | I path's differential baseband output, DC cancelled |
| QOUTP, QOUTN | out | Q path's differential baseband output, DC cancelled |
| SPEEDUP | in | speed-up window from the counter (high closes S1 and S2 of both paths) |
| IBIAS | in | 10 uA drawn out of the pin sets every bias current |
| VDD, VSS | supply | 1.62 to 1.98 V |

| port | direction | function |
|---|---|---|
| CLK | in | 8 MHz clock |
| RST_N | in | asynchronous reset, active low; SPEEDUP is asserted while it is low |
| RX_EN | in | receive enable, synchronous to CLK; each rising edge starts a window |
| SU_LEN[5:0] | in | window length in clock cycles, 40 gives 5 us; above 48 gives 48 |
| SPEEDUP | out | asserted for SU_LEN cycles after reset and after each rising RX_EN; a partial reset release still ends the window |

## 2 Operating conditions

The receiver works from one supply and takes its LO, clock and bias
reference from outside, as the table below gives them.

| item | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| LO | 900 MHz, four phases through 50 ohm, 98 ps from 10 to 90 %, each 244 ps (22.0 %) wide at half swing, 33 ps between adjacent phases' half-swing crossings |
| clock CLK | 8 MHz; SU_LEN = 40 gives the 5 us window, 48 at most |
| bias reference | 10 uA drawn out of IBIAS |
| RF coupling | 82 pF on the board (2.2 ohm at 900 MHz); RF is biased at VDD/4 inside by its own divider |
| power-up | VCM settles within 1 mV in 6 us and the output common mode in about 107 us at tt (power bench) |

A level is the open-circuit voltage of the bench's 50 ohm source, which a
matched 50 ohm port would put on the pin: -5 dBm is 178 mV peak and
-70 dBm is 100 uV peak. The conversion bench prints what actually reaches
the pin (carrier_pin_ratio, 0.965 of the source's amplitude at
tt), because the switched hold capacitors load it. With the 25 % LO each
IF node averages the RF over its quarter period, so at the worst phase a
-5 dBm carrier puts 166 to 171 mV of DC on each IF node (noise and
stability benches at tt). The tag tone of the conversion and iq benches is
-40 dBm (3.16 mV peak).

## 3 Results

The table below is taken from the sign-off run of `.ci/run` on a clean
clone of commit 7d39690, at tt, ss_cold and ff_hot, with 16 fixed-seed
mismatch samples at tt for the settling row. The specification's rows are
held on the I path under the carrier at I's worst phase; the receiver's own
rows hold the Q path beside it and the pair without the carrier (iq
bench). In the last column, *extracted* means the whole receiver on
transistors with each path's drawn stage-one core as its extraction and
the mixer, stage two, the servo, the bias, the RF divider and the switch
driver as schematics with estimated wire loads and bottom-plate estimates;
*model* means the Python model in `model/`, whose parameters come from
block runs at the same corner. The datasheet, doc/datasheet.rst, gives the
same run in full.

| row | limit | worst | unit | where | from |
|---|---|---|---|---|---|
| conversion gain at 500 kHz, I path, -5 dBm carrier | 25 to 33 | 28.89 | dB | tt | extracted |
| main function at tt (I path's conversion gain) | 25 to 33 | 28.89 | dB | tt | extracted |
| small-signal gain drop under the -5 dBm carrier, I path | at most 1 | 0.0158 | dB | ff_hot | extracted |
| I path's differential output 8 us after receive start | at most 20 | 0.437 | mV | ff_hot | extracted |
| the same under device mismatch (16 samples) | at most 20 | 3.25 | mV | tt sample 12 | extracted |
| passband flatness, 20 kHz to 2 MHz, I path | at most 3 | 0.733 | dB | ss_cold | extracted |
| input-referred noise at 200 kHz (.noise estimate), I path | at most 12 | 10.52 | nV/rtHz | ff_hot | extracted |
| smallest phase margin of every op-amp loop | at least 55 | 64.88 | deg | ff_hot | extracted |
| supply power per path (half the receiver's) | at most 4 | 2.06 | mW | tt | extracted |
| stage one's own loops (signoff/stage1.toml) | at least 55 | 64.88 | deg | ff_hot | extracted |
| Q path's conversion gain beside the carrier-loaded I path | 25 to 33 | 28.84 | dB | ss_cold | extracted |
| Q path's output 8 us after receive start | at most 20 | 1.62 | mV | ff_hot | extracted |
| main function at tt, I path at the receiver's pins (iq) | 25 to 33 | 28.88 | dB | tt | extracted |
| main function at tt, Q path at the receiver's pins (iq) | 25 to 33 | 28.88 | dB | tt | extracted |
| I path's gain without the carrier (iq) | 25 to 33 | 28.88 | dB | tt | extracted |
| Q path's gain without the carrier (iq) | 25 to 33 | 28.88 | dB | tt | extracted |
| gain imbalance of I and Q | at most 0.5 | 0.00051 | dB | ff_hot | extracted |
| phase error of I and Q from 90 degrees | at most 3 | 0.014 | deg | ff_hot | extracted |
| the same at tt alone | at most 3 | 0.010 | deg | tt | extracted |
| conducting overlap of adjacent LO phases under the carrier | at most 0 | 0 | ps | tt | extracted |
| supply power of the whole receiver | at most 8 | 4.13 | mW | tt | extracted |
| model against transistors, I path's gain at 500 kHz | at most 1 | 0.023 | dB | ss_cold | model |
| model gain at 500 kHz (the project's own row) | 25 to 33 | 28.90 | dB | tt | model |
| model sensitivity, 10 dB SNR in 250 kHz, -5 dBm carrier (stretch) | at most -70 | -78.99 | dBm | ff_hot | model |
| counter bench, failed checks | at most 0 | 0 |  |  | logic |
| counter reset test, unknown outputs | at most 0 | 0 |  |  | logic |
| counter flow, violations left | at most 0 | 0 |  |  | logic |
| counter setup slack, slow corner | at least 0 | 72.06 | ns |  | logic |
| counter hold slack, slow corner | at least 0 | 0.424 | ns |  | logic |
| counter setup slack, fast corner | at least 0 | 73.97 | ns |  | logic |
| counter hold slack, fast corner | at least 0 | 0.312 | ns |  | logic |
| stage-one core DRC (KLayout and Magic), LVS (netgen) | clean | clean | | | layout |

The noise figure is a .noise estimate with the I path's P switch held on,
because ngspice has no periodic noise analysis. Every loop is analysed at
the quiescent point and at the carrier's operating point, both halves of
every pair. The transient figures rest on a 25 ps step limit, and two runs
of the conversion bench that differ only in the clock's edges agree within
0.0004 dB on both paths' gain drops (doc/design_notes.rst, section 12.2). The model's sensitivity is set
by the carrier's residual LO phase noise. The open items in
`signoff/pending` are the Bessel filter, which is not built yet, and the
CI's CPU time, which stays out of reach of the signed-off channel's budget
(1.57 times its CI against 1.10; doc/design_notes.rst, sections 11.4 and
12.5).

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
| `make typical` | runs the receiver's benches (conversion, iq, ac, noise, stability, power) at the typical corner and prints every figure |
| `make layout` | draws the stage-one core (build/gds/stage1.gds) and extracts it with its parallel fingers merged (build/extracted/stage1.spice) |
| `make picture` | renders the core to doc/stage1_layout.png |
| `make crossed` | runs ac, noise, stability and power at eight crossed corners and settle at two, outside CI |
| `make carrier` | runs the conversion bench with the carrier at -2, 0 and +1 dBm and at three phases (I's worst, 45 degrees, Q's worst) at every corner, outside CI |
| `make iq` | runs the iq bench over 16 fixed-seed mismatch samples at tt and records the imbalance and phase error, outside CI |
| `make curves` | record: the model's gain and noise from 1 kHz to 10 MHz at the three corners |
| `make sensitivity` | record: the model's sensitivity with the carrier from -20 to +1 dBm at the three corners |
| `make offsets` | record: the model's output offset over 16 mismatch samples at tt |
| `make settling` | record: the settle bench at its worst corner (ff_hot) |
| `make plots` | the datasheet's curves (doc/gain_noise.png, doc/sensitivity.png, doc/settling.png) from the records |

## 5 Files

The repository is laid out by the usual design-flow folders.

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block: mixer, rfbias, opamp_ln, stage1, opamp, servo, stage2, bias, swdrv, and the levels channel (one path) and receiver (top) |
| `layout/` | the klayout.db script of the stage-one core (`stage1.py` with its op-amp and network parts), its extraction (`extract.py`) and its picture |
| `rtl/` | `speedup_counter.sv`, the speed-up window counter |
| `flow/` | the counter's settings, constraints and final checks for the stock OpenROAD flow |
| `model/` | `channel.py`, the model of gain, noise, offset and sensitivity |
| `benches/` | ngspice decks of the specification's rows and `measure.py`, which turns their data files into figures; `model.py` with its decks in `model/`; `logic.py` with the counter's testbenches in `logic/`; `flow.py`, which runs the flow and reads its reports |
| `signoff/` | `isar.toml` (receiver), `stage1.toml` (drawn core), their locked limits and the open items `pending` |
| `sweeps/` | `crossed.toml`, the crossed corners, `model.toml`, the model's block runs for the records, and `iq.toml`, the iq bench's rows under mismatch, which CI does not run |
| `tests/` | unit tests of the measurements, the model, the extraction and the counter's and flow's report readers; `tests/cases/` holds the project's own test inputs, `tests/faults/` the planted faults |
| `doc/` | `datasheet.rst`, `design_review.rst` (review findings and their coverage), `design_notes.rst` (design failures, run times, records), the curves and their generator `plots.py`, and the layout picture |
