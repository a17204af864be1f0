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
      VCM    (+)A1P     (+)A1N          stage one: Cf and R1 || (R1s + S1) from each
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
| RF | in | RF input, AC-coupled off chip, 50 ohm source; biased to VCM inside |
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

## 2 Results

The table below is taken from `spec/table.md` of a whole `signoff run
signoff/isar.toml` on the schematic netlists (no layout is extracted yet) at
tt, ss_cold and ff_hot, with 16 fixed-seed mismatch samples at tt for the
settling row, run by `.ci/run` on a clean clone. Its verdict was SIGNOFF
OPEN: the rows that fail are the ones that `signoff/pending` lists as not
built yet. Every figure comes from the transistor schematic.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| conversion gain at 500 kHz, under the -5 dBm carrier | 25 to 33 | 29.38 (least 28.91) | dB | ss_cold | met, schematic |
| main function at tt (conversion gain) | 25 to 33 | 29.00 | dB | tt | met, schematic |
| small-signal gain drop under the -5 dBm carrier | at most 1 | 0.33 | dB | ff_hot | met, schematic |
| differential output 8 us after receive start | at most 20 | 2.87 | mV | ss_cold | met, schematic |
| the same under device mismatch (16 samples) | at most 20 | 10.63 | mV | tt sample 9 | met, schematic |
| passband flatness, 20 kHz to 2 MHz | at most 3 | 0.50 | dB | ss_cold | met, schematic |
| input-referred noise at 200 kHz (.noise estimate) | at most 12 | 10.60 | nV/rtHz | ff_hot | met, schematic |
| smallest phase margin of every op-amp loop | at least 55 | 61.7 | deg | ff_hot | met, schematic |
| supply power | at most 4 | 2.01 | mW | tt | met, schematic |
| model agreement, model sensitivity (stretch) | | | | | not built yet |
| counter bench, reset test and flow rows | | | | | not built yet |

The noise figure is a .noise estimate with the P switch held on, because
ngspice has no periodic noise analysis.

## 3 Use

The project needs these tools on the machine: `signoff` (the sign-off
command, which runs the benches at every corner and judges each figure
against the specification's limits), ngspice 45 with XSPICE and d_cosim,
Icarus Verilog, Python 3 with NumPy and pytest, and the SKY130 PDK under
`$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the list of open items in
`signoff/pending`.

Two commands do all the work. Both build the counter for d_cosim first.

| command | what it does |
|---|---|
| `make typical` | runs the channel's benches (conversion, ac, noise, stability, power) at the typical corner and prints every figure |
| `make test` | the CI command: unit tests of the measurements, `signoff run` on every configuration in `signoff/`, and the open items |

## 4 Files

The repository is laid out by the usual design-flow folders.

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block: mixer, opamp_ln, stage1, opamp, servo, stage2, bias, swdrv, channel |
| `rtl/` | `speedup_counter.sv`, the speed-up window counter |
| `benches/` | ngspice decks of the specification's rows and `measure.py`, which turns their data files into figures |
| `signoff/` | `isar.toml` (cells, benches), the locked limits `isar.limits.toml` and the open items `pending` |
| `tests/` | unit tests of the measurements; `tests/cases/` holds the project's own test inputs |
| `doc/` | `design_review.rst` (review findings and their coverage) and `design_notes.rst` (design failures, run times) |
