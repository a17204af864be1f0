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
phase. A fourth-order Bessel low-pass filter (two fully differential
Akerberg-Mossberg biquads, -3 dB near 2.85 MHz) ends each path and drives
the receiver's pins. The main figure of each path is its input-referred
noise at 200 kHz (12 nV/rtHz at most) while a -5 dBm carrier sits at DC.

## 1 Block diagram and pins

```
                 LOIP  LOIN                      LOQP  LOQN
                   |     |                         |     |
 RF --+--------- mixer I --- stage one --- stage two --- bessel --- IOUTP, IOUTN
      |                        (gain 4)    (gain 3.7, servo) (2.85 MHz)
    rfbias
   (VDD/4)
      +--------- mixer Q --- stage one --- stage two --- bessel --- QOUTP, QOUTN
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
speed-up path R2s with S2). The cell `rxfront` holds both paths, the
shared bias block, the RF pin's divider and the switch driver, and the top
cell `receiver` adds a `bessel` filter (four `opamp_fd` fully differential
class-AB op-amps) to each path. Its pins and
the counter's ports are listed below. The LO, the clock and the 10 uA bias
reference come from outside the IP.

| pin | direction | function |
|---|---|---|
| RF | in | RF input, AC-coupled off chip, 50 ohm source; biased to VDD/4 inside by its own divider (20 kohm) |
| LOIP, LOQP, LOIN, LOQN | in | 900 MHz four-phase LO, rail to rail, each high for a quarter period in that order (22 % at half swing) |
| IOUTP, IOUTN | out | I path's differential baseband output, DC cancelled and filtered, common mode at VCM |
| QOUTP, QOUTN | out | Q path's differential baseband output, the same |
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
| power-up | VCM settles within 1 mV in 6 us, and stage two's and the outputs' common mode by 40 us at tt, when the power bench's slow LO stops |
| tag signal | starts after the speed-up window ends; a signal present while S1 and S2 open is held on Cf and C2 as a DC error comparable to its own amplitude at the output, which fails the settling rows |

A level is the open-circuit voltage of the bench's 50 ohm source, which a
matched 50 ohm port would put on the pin: -5 dBm is 178 mV peak and
-70 dBm is 100 uV peak. The conversion bench prints what actually reaches
the pin (carrier_pin_ratio, 0.965 of the source's amplitude at
tt), because the switched hold capacitors load it. With the 25 % LO each
IF node averages the RF over its quarter period, so at the worst phase a
-5 dBm carrier puts 166 to 171 mV of DC on each IF node (noise and
stability benches at tt). The tag tone of the conversion and iq benches is
-40 dBm (3.16 mV peak), and in the conversion bench it starts where the
speed-up window ends.

## 3 Results

The table below is taken from the sign-off run of `.ci/run` on a clean
clone of commit 50e4801, at tt, ss_cold and ff_hot, with 16 fixed-seed
mismatch samples at tt for the settling and offset rows. The specification's rows are
held on the I path under the carrier at I's worst phase; the receiver's own
rows hold the Q path beside it and the pair without the carrier (iq
bench). In the last column, *extracted* means the whole receiver on
transistors with each path's drawn stage-one core as its extraction and
the mixer, stage two, the servo, the bias, the RF divider, the switch
driver and the filter as schematics with estimated wire loads and
bottom-plate estimates (the conversion and settle benches load stage two
with the filter's input network instead of the filter);
*filter* the Bessel filter alone on transistors with its own bias block;
*model* means the Python model in `model/`, whose parameters come from
block runs at the same corner. The datasheet, doc/datasheet.rst, gives the
same run in full.

| row | limit | worst | unit | where | from |
|---|---|---|---|---|---|
| conversion gain at 500 kHz, I path, -5 dBm carrier | 25 to 33 | 28.81 | dB | ff_hot | extracted |
| main function at tt (I path's conversion gain) | 25 to 33 | 28.82 | dB | tt | extracted |
| small-signal gain drop under the -5 dBm carrier, I path | at most 1 | 0.0225 | dB | ff_hot | extracted |
| I path's differential output 8 us after receive start | at most 20 | 0.454 | mV | ff_hot | extracted |
| the same under device mismatch (16 samples) | at most 20 | 3.26 | mV | tt sample 12 | extracted |
| passband flatness, 20 kHz to 2 MHz, I path at stage two's outputs | at most 3 | 0.838 | dB | ss_cold | extracted |
| input-referred noise at 200 kHz (.noise estimate), I path | at most 12 | 10.52 | nV/rtHz | ff_hot | extracted |
| smallest phase margin of every op-amp loop, filter's included | at least 55 | 62.39 | deg | ff_hot | extracted |
| the same at tt alone (the Miller-capacitor fault's row) | at least 55 | 62.73 | deg | tt | extracted |
| supply power per path with its filter (half the receiver's) | at most 4 | 3.08 | mW | tt | extracted |
| stage one's own loops (signoff/stage1.toml) | at least 55 | 65.07 | deg | ff_hot | extracted |
| Q path's conversion gain beside the carrier-loaded I path | 25 to 33 | 28.79 | dB | ss_cold | extracted |
| Q path's output 8 us after receive start | at most 20 | 1.60 | mV | ff_hot | extracted |
| main function at tt, I path at the receiver's pins through the filter (iq) | 25 to 33 | 28.58 | dB | tt | extracted |
| main function at tt, Q path at the receiver's pins through the filter (iq) | 25 to 33 | 28.58 | dB | tt | extracted |
| I path's gain at the pins without the carrier (iq) | 25 to 33 | 28.55 | dB | ff_hot | extracted |
| Q path's gain at the pins without the carrier (iq) | 25 to 33 | 28.56 | dB | ff_hot | extracted |
| gain imbalance of I and Q | at most 0.5 | 0.0012 | dB | ff_hot | extracted |
| phase error of I and Q from 90 degrees | at most 3 | 0.022 | deg | ff_hot | extracted |
| the same at tt alone | at most 3 | 0.015 | deg | tt | extracted |
| whole path's flatness at the receiver's pins, 20 kHz to 2 MHz | at most 3 | 2.91 | dB | ss_cold | extracted |
| conducting overlap of adjacent LO phases under the carrier | at most 0 | 0 | ps | tt | extracted |
| supply power of the whole receiver | at most 8 | 6.17 | mW | tt | extracted |
| filter's -3 dB frequency, untrimmed | 2.3 to 3.6 | 2.322 | MHz | ss_cold | filter |
| filter's rejection at 10 MHz | at least 22 | 23.54 | dB | ff_hot | filter |
| filter's group-delay error, 100 kHz to 1.5 MHz | at most 2 | 1.58 | % | ff_hot | filter |
| filter's output noise at 200 kHz | at most 64 | 55.6 | nV/rtHz | ff_hot | filter |
| filter's output offset (16 samples) | at most 10 | 8.27 | mV | tt sample 10 | filter |
| filter's output common mode less VCM | at most 10 | 6.07 | mV | ff_hot | filter |
| receiver's output offset at the pins (16 samples) | at most 20 | 11.46 | mV | tt sample 10 | model |
| model against transistors, I path's gain at 500 kHz | at most 1 | 0.023 | dB | ss_cold | model |
| model gain at 500 kHz (the project's own row) | 25 to 33 | 28.93 | dB | tt | model |
| model gain at the receiver's pins | 25 to 33 | 28.67 | dB | ss_cold | model |
| model sensitivity at the pins, 10 dB SNR in 250 kHz, -5 dBm carrier, 2 ns leakage delay (stretch) | at most -70 | -78.92 | dBm | ff_hot | model |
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
by the carrier's residual LO phase noise. After the sign-off runs,
`make test` holds the model's gain at the pins to the iq bench's of the
same run (at most 1 dB; 0.06 to 0.12 dB in this run). The open items in
`signoff/pending` are the CI's CPU time, which stays out of reach of the
signed-off channel's budget (doc/design_notes.rst, sections 11.4, 12.5
and 13.5), and the filter at the crossed corners, where its untrimmed
cut-off leaves the 2.3 to 3.6 MHz window and the pins' flatness passes
3 dB at two crossings (doc/design_notes.rst, section 13.4).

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
| `make typical` | runs the receiver's benches (conversion, iq, ac, noise, stability, power, filter) at the typical corner and prints every figure |
| `make layout` | draws the stage-one core (build/gds/stage1.gds) and extracts it with its parallel fingers merged (build/extracted/stage1.spice) |
| `make picture` | renders the core to doc/stage1_layout.png |
| `make crossed` | runs ac, noise, stability, power and filter at eight crossed corners and settle at two, outside CI |
| `make carrier` | runs the conversion bench with the carrier at -2, 0 and +1 dBm and at three phases (I's worst, 45 degrees, Q's worst) at every corner, outside CI |
| `make iq` | runs the iq bench over 16 fixed-seed mismatch samples at tt and records the imbalance and phase error, outside CI |
| `make curves` | record: the model's gain and noise from 1 kHz to 10 MHz at the three corners |
| `make sensitivity` | record: the model's sensitivity with the carrier from -20 to +1 dBm at the three corners |
| `make offsets` | record: the model's output offset over 16 mismatch samples at tt |
| `make settling` | record: the settle bench at its worst corner (ff_hot) |
| `make path` | record: the ac bench's response at the receiver's pins at the three corners |
| `make plots` | the datasheet's curves (doc/gain_noise.png, doc/sensitivity.png, doc/settling.png, doc/path.png) from the records |
| `make agreement` | the model's gain at the pins against the iq bench's, from a run's values.csv (part of `make test`) |

## 5 Files

The repository is laid out by the usual design-flow folders.

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block: mixer, rfbias, opamp_ln, stage1, opamp, servo, stage2, bias, swdrv, opamp_fd, bessel (with its biquads, output pole and tail bias), and the levels channel (one path), rxfront (both paths) and receiver (top) |
| `layout/` | the klayout.db script of the stage-one core (`stage1.py` with its op-amp and network parts), its extraction (`extract.py`) and its picture |
| `rtl/` | `speedup_counter.sv`, the speed-up window counter |
| `flow/` | the counter's settings, constraints and final checks for the stock OpenROAD flow |
| `model/` | `channel.py`, the model of gain, noise, offset and sensitivity through the filter; `agreement.py`, the model against the iq bench; `residual.py` and its output `channel_residual.csv`, the channel's settle samples of a named sign-off run |
| `benches/` | ngspice decks of the specification's rows and `measure.py`, which turns their data files into figures; `filter.sp` with `filter_measure.py`; `bessel_load.inc`, the filter's input network as stage two's load; `model.py` with its decks in `model/`; `logic.py` with the counter's testbenches in `logic/`; `flow.py`, which runs the flow and reads its reports |
| `signoff/` | `isar.toml` (receiver), `stage1.toml` (drawn core), their locked limits and the open items `pending` |
| `sweeps/` | `crossed.toml`, the crossed corners, `model.toml`, the model's block runs for the records, and `iq.toml`, the iq bench's rows under mismatch, which CI does not run |
| `tests/` | unit tests of the measurements, the model, the extraction and the counter's and flow's report readers; `tests/cases/` holds the project's own test inputs, `tests/faults/` the planted faults |
| `doc/` | `datasheet.rst`, `design_review.rst` (review findings and their coverage), `design_notes.rst` (design failures, run times, records), the curves and their generator `plots.py`, and the layout picture |
