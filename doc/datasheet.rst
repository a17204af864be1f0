=========================================================
isar-carrier: 900 MHz RFID quadrature receiver, datasheet
=========================================================

1. Description
==============

isar-carrier is the direct-conversion quadrature receive baseband of a
900 MHz UHF RFID reader on SKY130 (sky130A, 1.8 V devices only). One RF pin
feeds two identical paths, I and Q, driven by a non-overlapping four-phase
LO, so the two paths' hold capacitors never share charge through the pin.
Each path is a single-balanced passive mixer in voltage mode and a
two-stage series-feedback DC-cancellation amplifier. Stage one is a pair of
non-inverting amplifiers with a capacitive gain of 4 (Cf from each output to
its inverting input, one Cg between the two inputs), so it buffers the
mixer and passes the reader's own carrier leakage, which converts to DC, at
unity gain. Stage two has a resistive gain of 3.7, and a fully differential
Miller-integrator servo returns to its R5 resistors and cancels the DC.
Speed-up switches S1 and S2 put smaller resistors across the large ones for
5 us at the start of the receive phase, timed by a small SystemVerilog
counter, so the carrier's DC step settles before a tag answers. A
fourth-order Bessel low-pass filter with its -3 dB point near 2.85 MHz
ends each path and drives the receiver's pins (section 7).

The op-amps are plain two-stage Miller OTAs (opamp_ln for stage one, opamp
for stage two) and the servo is a fully differential two-stage Miller OTA
with continuous-time common-mode feedback. Each 25 % mixer converts about
3 dB more than the 50 % single-balanced mixer of the first channel, so stage
two's gain came down from 5 to 3.7 to keep the chain near 29 dB. Stage
one's capacitor ratio, which is drawn, was left as it was: lowering it would
raise the noise at ff_hot from 10.1 to about 11.2 nV/rtHz against 12,
while stage two's lower gain costs 27 mV of the servo's swing at ss_cold
(YN at 0.163 V under the -5 dBm carrier).

The block diagram below shows the receiver. Names in capitals are pins of
the top cell ``receiver``. Each path is the cell ``channel`` followed by
the cell ``bessel``, and ``rxfront`` holds both channels with the shared
bias, the RF divider and the switch driver.

.. code-block:: text

                 LOIP  LOIN
                   |     |
    RF --+------ mixer I --- stage one --- stage two --- bessel --- IOUTP, IOUTN
         |                   (gain 4)    (gain 3.7, servo) (2.85 MHz)
       rfbias
       (VDD/4)
         +------ mixer Q --- stage one --- stage two --- bessel --- QOUTP, QOUTN
                   |     |
                 LOQP  LOQN

    IBIAS -> bias: VCM, one filtered IB line per path
    SPEEDUP -> swdrv -> SU (gates of S1 and S2 of both paths)

The block diagram of one path is below.

.. code-block:: text

                  LOP       LON
                   |         |
    RF ----+----- M1 ---+    |
           |       |    +-- M2
                  IFP        IFN           each IF node: Cif to VSS, 11 Mohm to VCM
                   |          |
                (+)A1P     (+)A1N          stage one: Cf and R1 || (R1s + S1) from each
                   |          |            output to its (-) input, Cg between the two
                 OUTP1      OUTN1          (-) inputs
                   |          |
                (+)A2P     (+)A2N          stage two: R6 from each output to its (-)
                   |          |            input, R5 from (-) to YP or YN
                 OUTP       OUTN
                   |          |
                   +-- servo -+            R2 || (R2s + S2) in, C2 feedback,
                      YP   YN              outputs crossed so that the loop is negative

2. Pins
=======

The receiver's pins are listed in the table below. The LO, the clock and
the 10 uA bias reference come from outside the IP.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - function
   * - RF
     - in
     - RF input, AC-coupled off chip, 50 ohm source; biased at VDD/4
       inside by its own divider (20 kohm, cell ``rfbias``)
   * - LOIP, LOQP, LOIN, LOQN
     - in
     - 900 MHz four-phase LO, rail to rail, each phase high for a quarter
       period in that order (section 3)
   * - IOUTP, IOUTN
     - out
     - I path's differential baseband output, DC cancelled and filtered,
       common mode at VCM, 3 kohm per side with 2.7 pF across
   * - QOUTP, QOUTN
     - out
     - Q path's differential baseband output, the same
   * - SPEEDUP
     - in
     - speed-up window from the counter; high closes S1 and S2 of both
       paths
   * - IBIAS
     - in
     - 10 uA drawn out of the pin sets every bias current
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

The counter's ports are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - function
   * - CLK
     - in
     - 8 MHz clock
   * - RST_N
     - in
     - asynchronous reset, active low; SPEEDUP is asserted while it is low.
       It must be released in step with CLK, since it has no synchronizer.
   * - RX_EN
     - in
     - receive enable, synchronous to CLK; each rising edge starts a window
   * - SU_LEN[5:0]
     - in
     - window length in clock cycles, taken when a window starts; 40 gives
       5 us, and a value above 48 gives 48 (6 us)
   * - SPEEDUP
     - out
     - from a flop that reset sets; stays high for SU_LEN cycles after the
       first clock edge that sees RST_N high and after the edge that
       samples a rising RX_EN

A rising RX_EN inside a window starts a new window of SU_LEN cycles, and
SU_LEN = 0 gives no window. The counter also loads a window on any edge
that finds SPEEDUP high with nothing left to count, which is the state
that reset leaves, so a reset release that reaches the flops on different
edges still gives one window and never holds SPEEDUP high. SPEEDUP rises on the first clock edge that sees
RX_EN high, so up to one clock period (125 ns) after RX_EN. In the benches
SPEEDUP reaches the receiver through the kit's sky130_fd_sc_hd__or2b_2 with
B_N on RST_N, which holds it high while reset is asserted, as the counter's
output flop does. A reader writes SU_LEN = 0 before it releases reset and
40 before RX_EN, so the receive phase starts from idle with S1 and S2 open
when the carrier arrives.

3. Operating conditions
=======================

The receiver works from one supply over the conditions in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - value
   * - supply VDD
     - 1.62 to 1.98 V, 1.8 V typical
   * - temperature
     - -40 to 85 C
   * - LO
     - 900 MHz, four phases LOIP, LOQP, LOIN, LOQN through 50 ohm each,
       rail to rail, 98 ps from 10 to 90 %, each 244 ps (22.0 % of the
       1111 ps period) wide at half swing, 33 ps between adjacent phases'
       half-swing crossings
   * - clock CLK
     - 8 MHz, 200 ps edges
   * - SU_LEN
     - 40 for the 5 us window; at most 48, because a longer window opens
       the switches after the 8 us settling instant
   * - bias reference
     - 10 uA drawn out of IBIAS
   * - RF coupling
     - 82 pF on the board (2.2 ohm at 900 MHz)
   * - power-up
     - VCM settles within 1 mV in 6.0 us, and stage two's and the pins'
       common mode by 40.2 us at tt, when the power bench's slow LO stops
       (sign-off run of commit 50e4801)
   * - tag signal
     - starts after the speed-up window ends; a signal present while S1
       and S2 open is held on Cf and C2 as a DC error comparable to its
       own amplitude at the output, which fails the settling rows

The width is set a few percent under 25 % so that adjacent phases never
conduct together. The overlap bench (``signoff sim signoff/isar.toml overlap``)
puts both mixers with their stage-one loads on one pin, quiet and under
the -5 dBm carrier, and counts a switch as conducting while its gate stands
more than its threshold above the lower of RF and its IF node. The table
below gives the shortest gap between one switch's turn-off and the next
phase's turn-on (scratch runs of the overlap bench with the schematic
stage one at each corner; at tt the extracted core gave the same figures).
No two switches conducted together at any corner.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - switch threshold (V)
     - gap, quiet pin (ps)
     - gap, under the carrier (ps)
   * - tt
     - 0.785
     - 67
     - 53
   * - ss_cold
     - 0.856
     - 88
     - 71
   * - ff_hot
     - 0.726
     - 53
     - 41

A level is the open-circuit voltage of the bench's 50 ohm source, which a
matched 50 ohm port would put on the pin: -5 dBm is 178 mV peak and
-70 dBm is 100 uV peak. The model and every bench use this one convention.
The switched hold capacitors load the pin, and the conversion bench prints
the carrier's amplitude that reaches it (carrier_pin_ratio: 0.965 of
the source's amplitude at tt, 0.965 to 0.972 over the corners). The tag tone of
the conversion and iq benches is -40 dBm (3.16 mV peak), and in the
conversion bench it starts where the speed-up window ends. With the 25 % LO a
-5 dBm carrier at the worst phase puts 166 to 171 mV of DC on each IF node
of the I path and almost none on the Q path.

4. Results
==========

The table below gives every row at its worst corner: the specification's
rows, held on the I path under the carrier at I's worst phase, and the
receiver's own rows for the Q path and the pair. Unless a row says
otherwise, the figure comes from the sign-off run of ``.ci/run`` on a clean
clone of commit 50e4801 at tt, ss_cold and ff_hot (section 13.5 of the
design notes), with 16 fixed-seed mismatch samples at tt for the
settling and offset rows. In the last column, *extracted* means the whole
receiver on transistors with the drawn stage-one core of each path as its
extraction and the other blocks, the filters included, as schematics with
estimated wire loads (the conversion and settle benches load stage two
with the filter's input network), *filter* the filter alone on its bias
block, *model* a figure of the Python model, and *logic* the counter's RTL
or its routed layout.

.. list-table::
   :header-rows: 1
   :widths: 40 13 12 10 12 13

   * - row
     - limit
     - worst
     - unit
     - where
     - from
   * - conversion gain at 500 kHz, I path, -5 dBm carrier
     - 25 to 33
     - 28.81
     - dB
     - ff_hot
     - extracted
   * - main function at tt (I path's conversion gain)
     - 25 to 33
     - 28.82
     - dB
     - tt
     - extracted
   * - small-signal gain drop under the -5 dBm carrier, I path
     - at most 1
     - 0.0225
     - dB
     - ff_hot
     - extracted
   * - I path's differential output 8 us after receive start
     - at most 20
     - 0.454
     - mV
     - ff_hot
     - extracted
   * - the same under device mismatch (16 samples)
     - at most 20
     - 3.26
     - mV
     - tt sample 12
     - extracted
   * - passband flatness, 20 kHz to 2 MHz, I path at stage two's outputs
     - at most 3
     - 0.838
     - dB
     - ss_cold
     - extracted
   * - input-referred noise at 200 kHz (.noise estimate), I path
     - at most 12
     - 10.52
     - nV/rtHz
     - ff_hot
     - extracted
   * - smallest phase margin of every op-amp loop, filter's included
     - at least 55
     - 62.39
     - deg
     - ff_hot
     - extracted
   * - the same at tt alone (the Miller-capacitor fault's row)
     - at least 55
     - 62.73
     - deg
     - tt
     - extracted
   * - supply power per path with its filter (half the receiver's)
     - at most 4
     - 3.08
     - mW
     - tt
     - extracted
   * - stage one's own loops (signoff/stage1.toml)
     - at least 55
     - 65.07
     - deg
     - ff_hot
     - extracted
   * - Q path's conversion gain beside the carrier-loaded I path
     - 25 to 33
     - 28.79
     - dB
     - ss_cold
     - extracted
   * - Q path's output 8 us after receive start
     - at most 20
     - 1.60
     - mV
     - ff_hot
     - extracted
   * - main function at tt, I path at the receiver's pins through the filter (iq)
     - 25 to 33
     - 28.58
     - dB
     - tt
     - extracted
   * - main function at tt, Q path at the receiver's pins through the filter (iq)
     - 25 to 33
     - 28.58
     - dB
     - tt
     - extracted
   * - I path's gain at the pins without the carrier (iq)
     - 25 to 33
     - 28.55
     - dB
     - ff_hot
     - extracted
   * - Q path's gain at the pins without the carrier (iq)
     - 25 to 33
     - 28.56
     - dB
     - ff_hot
     - extracted
   * - gain imbalance of I and Q
     - at most 0.5
     - 0.0012
     - dB
     - ff_hot
     - extracted
   * - phase error of I and Q from 90 degrees
     - at most 3
     - 0.022
     - deg
     - ff_hot
     - extracted
   * - the same at tt alone
     - at most 3
     - 0.015
     - deg
     - tt
     - extracted
   * - whole path's flatness at the receiver's pins, 20 kHz to 2 MHz
     - at most 3
     - 2.91
     - dB
     - ss_cold
     - extracted
   * - conducting overlap of adjacent LO phases under the carrier
     - at most 0
     - 0
     - ps
     - tt
     - extracted
   * - supply power of the whole receiver
     - at most 8
     - 6.17
     - mW
     - tt
     - extracted
   * - filter's -3 dB frequency, untrimmed
     - 2.3 to 3.6
     - 2.322
     - MHz
     - ss_cold
     - filter
   * - filter's rejection at 10 MHz
     - at least 22
     - 23.54
     - dB
     - ff_hot
     - filter
   * - filter's group-delay error, 100 kHz to 1.5 MHz
     - at most 2
     - 1.58
     - %
     - ff_hot
     - filter
   * - filter's output noise at 200 kHz
     - at most 64
     - 55.6
     - nV/rtHz
     - ff_hot
     - filter
   * - filter's output offset (16 samples)
     - at most 10
     - 8.27
     - mV
     - tt sample 10
     - filter
   * - filter's output common mode less VCM
     - at most 10
     - 6.07
     - mV
     - ff_hot
     - filter
   * - receiver's output offset at the pins (16 samples)
     - at most 20
     - 11.46
     - mV
     - tt sample 10
     - model
   * - model against transistors, I path's gain at 500 kHz
     - at most 1
     - 0.023
     - dB
     - ss_cold
     - model
   * - model gain at 500 kHz (the project's own row)
     - 25 to 33
     - 28.93
     - dB
     - tt
     - model
   * - model gain at the receiver's pins
     - 25 to 33
     - 28.67
     - dB
     - ss_cold
     - model
   * - model sensitivity at the pins, 10 dB SNR in 250 kHz, -5 dBm carrier, 2 ns leakage delay (stretch)
     - at most -70
     - -78.92
     - dBm
     - ff_hot
     - model
   * - counter bench, failed checks
     - at most 0
     - 0
     -
     -
     - logic
   * - counter reset test, unknown outputs
     - at most 0
     - 0
     -
     -
     - logic
   * - counter flow, violations left
     - at most 0
     - 0
     -
     -
     - logic
   * - counter setup slack, slow corner
     - at least 0
     - 72.06
     - ns
     -
     - logic
   * - counter hold slack, slow corner
     - at least 0
     - 0.424
     - ns
     -
     - logic
   * - counter setup slack, fast corner
     - at least 0
     - 73.97
     - ns
     -
     - logic
   * - counter hold slack, fast corner
     - at least 0
     - 0.312
     - ns
     -
     - logic
   * - stage-one core DRC (KLayout and Magic) and LVS (netgen)
     - clean
     - clean
     -
     -
     - layout

Every transient figure rests on a 25 ps step limit. Two runs of the
conversion bench at tt that differ only in the clock's edges (200 and
150 ps) agree within 0.0002 dB on the gains, 0.0004 dB on both gain drops,
0.007 mV on the I path's settling and 0.07 mV on the Q path's (design
notes, section 12.2), and two settle samples within 0.02 mV (section
11.3). Both pairs of runs were made before the input pairs' repair. The noise row is a .noise
estimate with the I path's P switch held on, because ngspice has no
periodic noise analysis. Every loop is analysed at the quiescent point and
at the carrier's operating point, both halves of every pair. The six
planted faults (a missing via on a Cf unit, a Miller capacitor of the wrong
size, stage two's R5 and R6 exchanged, the Q path's LO phases exchanged, a
window one cycle short and the second biquad's damping resistor at the
first one's length) are each caught by their row in the same run.

The settling transient of the I path at ff_hot (settle bench without
mismatch, 0.35 mV at the instant) is shown below. It was made by ``make
settling`` and doc/plots.py on 2026-12-20 on the receiver before the input
pairs' repair. The carrier
arrives at receive start with S1 and S2 open, and the window closes them
one clock edge later.

.. image:: settling.png

5. Model
========

The model (model/channel.py) computes each path from its blocks in pin
voltages, in the level convention of section 3. Its benches run every
block at the same corner as the transistor run that it is compared with.

* The mixers' conversion factors Gmix come from a 100 ns transient of an I
  and a Q mixer on one pin, each with a stage one as its load and driven
  by the four-phase LO, with a tone at exactly the LO frequency in phase
  and in quadrature with LOIP. The IF DC of the two gives each path's
  conversion factor of a tone at any small offset.
* The switches' effective duty D follows from Gmix = 2 sin(pi D) / (pi D),
  since each IF node holds the average of RF over its switch's on-time.
* The mixer's noise is the .noise of the source and the held-on switch,
  4kTR at one IF node, which the switching raises to 4kTR / D at each node
  by folding the noise of every odd LO harmonic down. The two sides add in
  power, and the sum is divided by Gmix.
* G1(f) and G2(f) and the stages' input noise come from .ac and .noise of
  stage one and stage two with the servo, driven as the switching mixer
  drives them (about 150 ohm, noiseless, into each hold capacitor), at the
  quiescent point and with the carrier's DC at the IF nodes (Gmix times
  178 mV over two on each side). The channel's gain is G(f) = Gmix G1(f) G2(f), and its
  pin-referred noise is the folded mixer noise and the stages' noise over
  Gmix, in power.
* The untrimmed output offset is what the servo leaves at DC plus the
  output's step when S1 and S2 open, from the stages' operating point and
  a short transient of the switch driver's edge.
* Sensitivity is the tone level whose power stands 10 dB above the noise in
  a 250 kHz channel from 75 to 325 kHz. The carrier adds its LO phase
  noise, which the 2 ns leakage delay mostly cancels
  (4 sin^2(pi f 2 ns) of it) and which the worst carrier phase puts wholly
  into this channel. The phase noise is that of the reader synthesizer in
  "A 1.8V CMOS Direct Conversion Receiver for a 900MHz RFID Reader Chip",
  Section 4: -80 dBc/Hz inside 60 kHz, -110 dBc/Hz at 1 MHz and
  -132 dBc/Hz at 10 MHz.

The Q path has the I path's stages and its own mixer's Gmix, so the model
prints its gain (q_gain_db) and the imbalance of the two. The model's
figures at the three corners of the sign-off run of commit 50e4801 are
listed below. The transistor gain is the I path's in a 2.55 us transient
without the carrier, with the conversion bench's tone and step limit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - gain at 500 kHz, model, I path at stage two's outputs (dB)
     - 28.93
     - 28.92
     - 28.96
   * - gain at 500 kHz, transistors, I path at stage two's outputs (dB)
     - 28.93
     - 28.94
     - 28.96
   * - gain at 500 kHz, model, Q path at stage two's outputs (dB)
     - 28.93
     - 28.92
     - 28.96
   * - mixer conversion factor (dB) and duty
     - 5.56, 0.179
     - 5.61, 0.168
     - 5.51, 0.188
   * - high-pass corner (kHz)
     - 3.84
     - 3.18
     - 4.78
   * - noise at 200 kHz under the carrier, pin-referred (nV/rtHz)
     - 4.86
     - 4.00
     - 5.67
   * - of which folded mixer noise (nV/rtHz)
     - 1.93
     - 1.80
     - 2.09
   * - carrier's residual phase noise (nV/rtHz)
     - 14.4
     - 14.4
     - 14.4
   * - sensitivity at stage two's outputs, -5 dBm carrier (dBm)
     - -79.1
     - -79.3
     - -79.0
   * - sensitivity without phase noise (dBm)
     - -88.5
     - -90.0
     - -87.2

The model's pin-referred noise is lower than the noise row's .noise
estimate (4.9 against 8.9 nV/rtHz at tt), because the switching path
converts the tone with Gmix (about 1.9 with the 25 % LO) while the held-on
bench passes it at unity, and because the held-off IF node's 11 Mohm bias
element, which the bench sees, is shunted by the switches in operation.
The carrier's residual phase noise sets the sensitivity.

The model carries the channel through the filter with the filter's own
block run at the same corner (operating points, an ac sweep and .noise of
the filter on its bias block): the gain at the pins is the channel's gain
times the filter's response at 500 kHz, the filter's output noise is
referred to the pin through the loaded gain and added in power, and the
filter's offset adds to the channel's. The table gives the figures of the
sign-off run of commit 50e4801. The iq bench's gains at the pins differ
from the model's by -0.10, -0.06 and -0.12 dB at tt, ss_cold and ff_hot
(``make agreement``, which ``make test`` runs after the sign-off runs and
holds to 1 dB).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - filter's gain at 500 kHz (dB)
     - -0.250
     - -0.249
     - -0.283
   * - gain at the pins, model, I path (dB)
     - 28.676
     - 28.672
     - 28.677
   * - gain at the pins, iq bench, I path (dB)
     - 28.575
     - 28.614
     - 28.553
   * - filter's output noise at 200 kHz (nV/rtHz)
     - 53.5
     - 49.4
     - 55.6
   * - the same referred to the pin (nV/rtHz)
     - 1.93
     - 1.77
     - 2.01
   * - noise at the pins referred to the RF pin, under the carrier (nV/rtHz)
     - 5.23
     - 4.37
     - 6.01
   * - sensitivity at the pins, -5 dBm carrier (dBm)
     - -79.08
     - -79.23
     - -78.92

The sensitivity rests on a model of the carrier's leakage. The leaked
carrier is the transmitted LO delayed by the leakage path's delay tau, so
at baseband its phase noise is that of the LO times 4 sin^2(pi f tau),
because the transmitter and the receiver's LO share one synthesizer whose
phase noise cancels where the two are alike ("A 1.8V CMOS Direct
Conversion Receiver for a 900MHz RFID Reader Chip", Section 2). The
reference gives no delay. The stretch row uses 2 ns, a leak close to the
chip, which the model bench prints as sensitivity_delay_ns. A reflection
from an antenna a metre of cable away returns about 10 ns late. The
table gives the sensitivity at the pins against the delay from the same
run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - leakage delay
     - tt (dBm)
     - ss_cold (dBm)
     - ff_hot (dBm)
   * - 2 ns (stretch row)
     - -79.08
     - -79.23
     - -78.92
   * - 5 ns
     - -71.56
     - -71.59
     - -71.53
   * - 10 ns
     - -65.61
     - -65.61
     - -65.60
   * - 20 ns
     - -59.60
     - -59.60
     - -59.60

Beyond about 5 ns the carrier's phase noise sets the sensitivity at every
corner alike, and the -70 dBm target is missed at 10 and 20 ns.

The curves below show the model's gain (without the carrier) and its
pin-referred noise (under the -5 dBm carrier) from 1 kHz to 10 MHz, from
``make curves`` and doc/plots.py (run of 2026-12-20 on the receiver).

.. image:: gain_noise.png

Sensitivity against the carrier's level from ``make sensitivity`` (run of
2026-12-20 on the receiver, build/records/sensitivity.log) is given in the
table below. The stretch row asks for -70 dBm at -5 dBm. At ff_hot and
-15 dBm the model's stage runs found their operating point only by
ngspice's fallback transient, which the model bench refuses, so that point
has no value and the target ended with an error.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - carrier (dBm)
     - tt (dBm)
     - ss_cold (dBm)
     - ff_hot (dBm)
   * - -20
     - -88.3
     - -89.5
     - -87.2
   * - -15
     - -86.5
     - -87.3
     - no value
   * - -10
     - -83.4
     - -83.7
     - -83.0
   * - -5
     - -79.2
     - -79.3
     - -79.0
   * - -2
     - -76.4
     - -76.5
     - -76.3
   * - 0
     - -74.1
     - -72.6
     - -74.4
   * - +1
     - -71.6
     - -72.0
     - -71.5

The plot below is the same sweep for the signed-off single channel with its
50 % LO (2026-12-20), which the plot generator could not make again for the
receiver because of the missing point.

.. image:: sensitivity.png

The untrimmed output offset over the 16 mismatch samples at tt
(``make offsets``, run of 2026-12-20 on the receiver's I path) ranges from
0.01 to 3.67 mV, with a standard deviation of 0.95 mV. Without mismatch it
is under 2 uV at every corner.

The model's gain change under the carrier covers the carrier's DC at the
stages only, not the carrier's modulation of the switches, so above -5 dBm
the model does not stand in for the transistors (section 6).

6. Carrier tolerance, quadrature balance and crossed corners
============================================================

``make carrier`` steps the carrier above the specification's -5 dBm on the
whole receiver at every corner, at three phases: 0 degrees centres the
carrier's peak in LOIP's high quarter (I's worst), -90 degrees in LOQP's
(Q's worst), and -45 degrees lies between. The design aims at 3 dB of
carrier margin, the gain drop under 1 dB and the settling met at -2 dBm,
where a 25 % window at ss_cold puts about 240 mV of DC on each IF node. The
table below is from its run on 2026-12-20 (build/carrier/carrier.log), on
the receiver before the input pairs' repair (design notes, section 12.1)
and with the conversion bench's former separate clear I path. In that run
the I path's drop is its gain against the clear I path's, and the Q path's
drop is its gain against the same clear I path, which holds the two paths'
imbalance of under 0.001 dB as well.

.. list-table::
   :header-rows: 1
   :widths: 10 9 8 10 10 10 10 10 10 13

   * - corner
     - carrier (dBm)
     - phase (deg)
     - I gain (dB)
     - I drop (dB)
     - I settling (mV)
     - Q drop (dB)
     - Q settling (mV)
     - YN (V)
     - met
   * - tt
     - -2
     - 0
     - 28.94
     - 0.037
     - 0.65
     - 0.075
     - 1.43
     - 0.115
     - yes
   * - tt
     - -2
     - -45
     - 28.84
     - 0.057
     - 0.29
     - 0.014
     - 1.11
     - 0.212
     - yes
   * - tt
     - -2
     - -90
     - 28.83
     - 0.076
     - 0.07
     - 0.042
     - 0.27
     - 0.442
     - yes
   * - tt
     - 0
     - 0
     - 28.94
     - 0.037
     - 5.68
     - 0.108
     - 1.17
     - 0.032
     - yes
   * - tt
     - 0
     - -45
     - 28.81
     - 0.091
     - 0.50
     - 0.017
     - 0.54
     - 0.153
     - yes
   * - tt
     - 0
     - -90
     - 28.79
     - 0.108
     - 0.07
     - 0.051
     - 4.50
     - 0.441
     - yes
   * - tt
     - +1
     - 0
     - 28.78
     - 0.119
     - 185.68
     - 0.129
     - 1.13
     - 0.016
     - no
   * - tt
     - +1
     - -45
     - 28.79
     - 0.113
     - 0.74
     - 0.018
     - 0.24
     - 0.118
     - yes
   * - tt
     - +1
     - -90
     - 28.77
     - 0.131
     - 0.08
     - 0.123
     - 185.31
     - 0.440
     - no
   * - ss_cold
     - -2
     - 0
     - 28.91
     - 0.018
     - 0.29
     - 0.149
     - 0.96
     - 0.069
     - yes
   * - ss_cold
     - -2
     - -45
     - 28.77
     - 0.158
     - 0.04
     - 0.071
     - 0.74
     - 0.168
     - yes
   * - ss_cold
     - -2
     - -90
     - 28.78
     - 0.148
     - 0.03
     - 0.060
     - 0.65
     - 0.399
     - yes
   * - ss_cold
     - 0
     - 0
     - 28.30
     - 0.626
     - 116.43
     - 0.218
     - 0.92
     - 0.011
     - no
   * - ss_cold
     - 0
     - -45
     - 28.63
     - 0.295
     - 0.16
     - 0.154
     - 0.23
     - 0.111
     - yes
   * - ss_cold
     - 0
     - -90
     - 28.71
     - 0.218
     - 0.01
     - 0.738
     - 118.14
     - 0.398
     - no
   * - ss_cold
     - +1
     - 0
     - 26.87
     - 2.054
     - 334.08
     - 0.267
     - 0.99
     - 0.009
     - no
   * - ss_cold
     - +1
     - -45
     - 28.52
     - 0.410
     - 0.42
     - 0.235
     - 0.45
     - 0.077
     - yes
   * - ss_cold
     - +1
     - -90
     - 28.66
     - 0.266
     - 0.01
     - 2.121
     - 334.00
     - 0.398
     - no
   * - ff_hot
     - -2
     - 0
     - 28.98
     - 0.060
     - 0.88
     - 0.047
     - 2.00
     - 0.158
     - yes
   * - ff_hot
     - -2
     - -45
     - 28.88
     - 0.033
     - 0.59
     - 0.000
     - 1.01
     - 0.254
     - yes
   * - ff_hot
     - -2
     - -90
     - 28.87
     - 0.049
     - 0.09
     - 0.070
     - 0.38
     - 0.482
     - yes
   * - ff_hot
     - 0
     - 0
     - 29.15
     - 0.231
     - 2.99
     - 0.065
     - 1.54
     - 0.073
     - yes
   * - ff_hot
     - 0
     - -45
     - 28.89
     - 0.029
     - 0.86
     - 0.017
     - 0.58
     - 0.194
     - yes
   * - ff_hot
     - 0
     - -90
     - 28.85
     - 0.068
     - 0.11
     - 0.260
     - 1.27
     - 0.481
     - yes
   * - ff_hot
     - +1
     - 0
     - 28.84
     - 0.079
     - 58.54
     - 0.077
     - 1.36
     - 0.030
     - no
   * - ff_hot
     - +1
     - -45
     - 28.90
     - 0.016
     - 1.20
     - 0.046
     - 0.45
     - 0.158
     - yes
   * - ff_hot
     - +1
     - -90
     - 28.84
     - 0.080
     - 0.13
     - 0.040
     - 55.49
     - 0.480
     - no

Every figure is met up to -2 dBm at every corner at all three phases, so
the 3 dB of carrier margin holds. The highest level met at all three
phases is 0 dBm at tt and ff_hot and -2 dBm at ss_cold. Above it, the path
that takes the carrier's DC no longer settles: at 0 dBm and ss_cold it
reads 116 to 118 mV at the instant with a 0.63 dB drop, and at +1 dBm
56 to 59 mV at ff_hot, 185 mV at tt and 334 mV at ss_cold, where the drop
reaches 2.05 dB. At 45 degrees the carrier splits between the paths and
every figure is met at every level. The -2 and 0 dBm rows at tt were run
before stage two's common-mode reference went from two to five sections a
side, which moved no figure at -5 dBm by more than the runs' numerical
spread; every other row was run with five. The ff_hot rows come from a
second run of the same command at that corner alone
(build/carrier/carrier_ff_hot.log), made after the sign-off run of section
4. ``make carrier`` exits with an error, since rows above -2 dBm fail.
Section 12.4 of the design notes names the limit that ends each failing
row: the servo's swing in every one, and the P-side pairs' input range as
well at ss_cold. The conversion bench now prints the I path's operating
point at the settling instant for that purpose. On the repaired receiver
the rows at phase 0 and at 0 and +1 dBm were run again, with the same rows
failing and the same limits (design notes, section 12.4); the other rows
were not run again.

``make iq`` runs the iq bench over 16 fixed-seed mismatch samples at tt,
with both paths in every sample. The table below is from its run on
2026-12-20 (build/iq/iq.log).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - sample
     - I gain (dB)
     - Q gain (dB)
     - imbalance (dB)
     - phase error (deg)
   * - 1
     - 29.084
     - 28.870
     - 0.214
     - 0.175
   * - 2
     - 28.886
     - 28.921
     - 0.035
     - 0.061
   * - 3
     - 28.854
     - 28.946
     - 0.092
     - 0.220
   * - 4
     - 28.893
     - 28.803
     - 0.090
     - 0.052
   * - 5
     - 28.835
     - 28.994
     - 0.159
     - 0.069
   * - 6
     - 28.804
     - 28.842
     - 0.038
     - 0.023
   * - 7
     - 28.883
     - 28.802
     - 0.081
     - 0.132
   * - 8
     - 28.981
     - 28.949
     - 0.033
     - 0.036
   * - 9
     - 28.980
     - 28.949
     - 0.031
     - 0.023
   * - 10
     - 28.964
     - 28.881
     - 0.084
     - 0.039
   * - 11
     - 29.011
     - 28.975
     - 0.036
     - 0.051
   * - 12
     - 28.941
     - 28.991
     - 0.050
     - 0.001
   * - 13
     - 28.849
     - 28.942
     - 0.093
     - 0.156
   * - 14
     - 28.995
     - 28.734
     - 0.261
     - 0.165
   * - 15
     - 28.991
     - 28.896
     - 0.094
     - 0.100
   * - 16
     - 29.023
     - 29.052
     - 0.028
     - 0.098

The imbalance stays at or under 0.26 dB and the phase error at or under
0.22 degrees in every sample, against 0.5 dB and 3 degrees for the
receiver's own rows without mismatch.

``make crossed`` runs the ac, noise, stability and power benches of the
receiver at eight corners that the sign-off corners do not cover, and the
settle bench without mismatch at the two where the N-side input pairs have
the least headroom under the carrier. The table below is from its run on
the extracted core of commit d2035cc (2026-12-21). The A1N and A2N columns
give the smaller source-drain voltage of each N-side input pair under the
carrier, whose DC puts those pairs' inputs at VCM - 170 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 9 14 8 8 9 9 10 10

   * - crossing
     - flatness (dB)
     - noise, quiet / carrier (nV/rtHz)
     - A1N (mV)
     - A2N (mV)
     - margin (deg)
     - power per path (mW)
     - power-up (us)
     - settling (mV)
   * - ss, -40 C, 1.98 V, passives high
     - 0.70
     - 6.97 / 6.96
     - 532
     - 541
     - 77.5
     - 2.26
     - 121.7
     - -
   * - ss, 85 C, 1.62 V, passives high
     - 1.01
     - 10.08 / 10.03
     - 298
     - 303
     - 76.6
     - 1.85
     - 95.7
     - -
   * - ff, -40 C, 1.62 V, passives low
     - 0.43
     - 7.49 / 7.47
     - 339
     - 331
     - 72.4
     - 1.84
     - 72.9
     - -
   * - ff, 85 C, 1.62 V, passives low
     - 0.57
     - 10.68 / 10.65
     - 226
     - 223
     - 63.3
     - 1.86
     - 118.9
     - 0.83
   * - ss, -40 C, 1.62 V, passives low
     - 0.41
     - 7.38 / 7.38
     - 435
     - 439
     - 71.1
     - 1.83
     - 43.8
     - -
   * - ff, 85 C, 1.98 V, passives high
     - 1.02
     - 10.09 / 10.03
     - 323
     - 318
     - 78.4
     - missing
     - 130.2
     - -
   * - sf, 27 C, 1.8 V
     - 0.68
     - 8.77 / 8.76
     - 527
     - 527
     - 74.7
     - 2.05
     - 111.0
     - -
   * - fs, 27 C, 1.8 V
     - 0.68
     - 9.06 / 8.96
     - 228
     - 224
     - 74.6
     - missing
     - 133.3
     - 0.19

Every figure printed is met at every crossing, and the noise stays within
11 nV/rtHz under the carrier, where the carrier moves it by under 1 %. The
smallest margin, 63.3 degrees, is stage one's common-mode loop with S1
closed under the carrier at ff, 85 C, 1.62 V.
The power bench prints no power at two crossings, because the output
common mode there takes 130.2 and 133.3 us to come within 1 mV of its
final value, past the bench's 130 us window. Stage two's common-mode
reference sets that time (design review R33 and R55), and its repair
belongs to the Bessel filter's work, so those two power figures are
missing, not met. At the end of the window the receiver drew 4.59 and
4.14 mW from the supply there (2.30 and 2.07 mW per path) while the common
mode was still settling. ``make crossed`` exits with an error for those
two rows.

An earlier run of the same target, on a variant whose opamp_ln output
device M5 had eight fingers (design notes, section 12.1), met the same
rows with at most 10.67 nV/rtHz and at least 69.5 degrees at ff, 85 C,
1.62 V.

The table above is the receiver before the filter. With the filter in
place and stage two's new drive and common-mode reference, the ac, noise,
stability and filter benches were run again at the crossings (design
notes, section 13.4). The specification's rows still hold where they ran
(noise at most 10.83 nV/rtHz, stage two's flatness at most 1.19 dB,
margin at least 58.7 degrees, the filter's common-mode loop at
ss_cold_lv_rclow). The filter's own rows do not: its untrimmed cut-off
spans 2.03 to 4.10 MHz over the crossings against 2.3 to 3.6 MHz, the
rejection falls to 20.0 dB at -40 C with low passives, the group-delay
error reaches 3.92 % at 85 C and 1.62 V, and the flatness at the pins
reaches 3.45 and 4.00 dB at the two hot crossings with high passives.
These stay open in signoff/pending. With the power bench's longer slow LO
the power-up took 40.1 to 41.9 us at every locked and crossed corner in
scratch runs with a stand-in for the filter's input network, where it
ends when the slow LO stops. The power bench itself was not run at the
crossings with the filter in place.

7. Bessel filter
================

Each path ends in the cell ``bessel``, a fourth-order Bessel low-pass
filter whose outputs are the receiver's pins. It is two fully differential
Akerberg-Mossberg biquads in cascade, the Q = 0.522 section (4.08 MHz)
ahead of the Q = 0.806 section (4.57 MHz), built from the kit's poly
resistors and MIM capacitors without trim. Every resistor is near
10 kohm, so the filter's noise stays within its tenth of the path's. In
the differential loop the Akerberg-Mossberg inverter becomes a crossing of
the feedback wires, and with it goes the inverter's cancellation of the
integrators' lag. The capacitors and the damping resistors are therefore
predistorted at tt: each section keeps the ideal capacitor ratio scaled
by 0.789 and 0.926, with the damping resistors at 9.70 and 7.81 kohm, so
that the whole response meets the Bessel group delay with the -3 dB point
at 2.83 MHz, the middle of the corners' spread. The damping resistor sits
on each section's output integrator, so that at baseband only the input
and feedback resistors and the first op-amp reach the output, and a
3 kohm and 2.7 pF output pole (10 MHz with the pins' 1 pF) keeps the
rejection at 10 MHz where the output op-amp's impedance lets the damping
capacitor feed through.

The op-amp ``opamp_fd`` is a fully differential two-stage Miller OTA with
a pfet_01v8_lvt input pair, continuous-time common-mode feedback that
holds its outputs at VCM, and class-AB output stages whose PMOS gates
follow the first stage through 2 pF. It has 16 transistors and draws
about 122 uA at tt. Half of each tail comes from a line that follows VDD
and the poly resistors, so that the op-amps' bandwidth tracks the
filter's RC over the corners and the cut-off spread stays within the
kit's RC spread (x0.80 at ff_hot, x1.23 at ss_cold). The filter's inputs
and outputs sit at VCM, so no common-mode current flows from stage two.
Stage two sees the filter's input resistors, 10 kohm from each output to
a virtual ground at VCM. Benches that run the channel without the
filter's transistors load it with the same resistors (``bessel_load``).

The table below gives the filter bench's figures (``signoff sim
signoff/isar.toml filter``, the filter alone on its own bias block, an
ideal differential source at VCM and the pins' 1 pF), from the sign-off
run named in section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - -3 dB frequency (MHz)
     - 2.829
     - 2.322
     - 3.569
     - 2.3 to 3.6
   * - rejection at 10 MHz (dB)
     - 31.08
     - 38.01
     - 23.54
     - at least 22
   * - group-delay error to 1.5 MHz (%)
     - 0.49
     - 0.60
     - 1.58
     - at most 2
   * - group delay at 100 kHz (ns)
     - 144.6
     - 172.0
     - 117.4
     -
   * - output noise at 200 kHz (nV/rtHz)
     - 53.5
     - 49.4
     - 55.6
     - at most 64
   * - output common mode less VCM (mV)
     - 4.09
     - 3.66
     - 6.07
     - at most 10
   * - DC gain (dB)
     - -0.23
     - -0.18
     - -0.32
     -
   * - supply power (mW)
     - 0.892
     - 0.703
     - 1.123
     -

The group-delay error is the largest departure from the 100 kHz value up
to 1.5 MHz. The op-amps' finite gain (37.5 to 41.3 dB) costs the 0.2 to
0.3 dB of DC gain. Under 16 fixed-seed mismatch samples at each corner
(``signoff sim signoff/isar.toml filter --samples 16`` on the filter of
commit 50e4801, where the row itself runs at tt) the output offset
reaches 8.28 mV (sigma 2.7 mV) against the filter_offset row's 10 mV, the cut-off moves with a sigma of 1.7 % (2.245 to 2.394 MHz at
ss_cold and 3.448 to 3.685 MHz at ff_hot), and the common mode reaches
21 mV. The cut-off row is held at the corners without mismatch, as the
response rows of the specification are, and its margin (0.9 % at both
ends) is smaller than that spread.

Predistortion holds at tt only. Where the op-amps' bandwidth moves while
the RC does not, each section's fitted Q moves by -1.2 % (first section)
and -0.8 % (second) at ss_cold and by +1.4 % and +1.2 % at ff_hot, which
is the group-delay error's rise to 1.58 % at ff_hot (scratch fits of the
filter bench's response). The op-amp's own figures, from scratch ac runs
in unity feedback with 5 kohm and 1 pF on each output, are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - unity-gain bandwidth (MHz)
     - 68.1
     - 69.8
     - 71.6
   * - phase margin in unity feedback (deg)
     - 66.4
     - 76.5
     - 55.9

The stability bench opens every filter op-amp's loop at its outputs,
both halves together, driven in differential and common mode, at the
quiescent point and under the carrier. The lowest is the output op-amp's
common-mode loop, 62.7, 65.1 and 62.4 degrees at tt, ss_cold and ff_hot,
which is now the receiver's lowest margin (section 4, phase_margin). The
filter's differential loops keep 84 degrees or more (scratch runs).

The plot below shows the whole path's gain and group delay at the
receiver's pins with the I path's P switch held on, from the ac bench at
the three corners (``make path`` on the cells and benches of commit
50e4801, 2026-12-21, drawn by doc/plots.py). The group delay's rise below
200 kHz is the DC cancellation's high-pass.

.. image:: path.png

8. Counter
==========

The counter is checked in Icarus by a self-checking testbench against a
reference model written apart from the RTL, which keeps the edge at which
each window closes. It runs directed cases (RX_EN rising inside a window,
during reset and on the edge that releases reset, on consecutive cycles,
SU_LEN of 0, 1, 48, 49 and 63, a restart on the window's last edge, SU_LEN
changing inside a window, a reset inside a window, a reset shorter than
a clock period, and partial reset releases in which start_q or the other
flops leave reset one or two edges before the rest) and 20,000 cycles of
fixed-seed random stimulus. Apart from the model, it counts a failure
whenever SPEEDUP stays high for more than 48 edges with nothing that opens
a window. A reset test starts every flop unknown, releases start_q one
edge before the other flops, and samples the output every cycle for 4,000
cycles after reset; a window held open there counts as a failed check of
the logic bench. The stock OpenROAD flow on sky130hd takes the RTL
to a routed 60 x 60 um block, timed at the slow (ss, -40 C, 1.60 V) and
fast (ff, 100 C, 1.95 V) Liberty corners with a 5 % derate.

9. Layout
=========

The stage-one core (both opamp_ln, Cf, Cg, R1, R1s and S1) is drawn by
layout/stage1.py with klayout.db, used once in each path, and measures
177.0 x 639.3 um
(0.113 mm2). The op-amps mirror about the core's axis over the feedback
network. Each input pair and mirror is a common-centroid row with dummy
fingers. Cf and Cg form one common-centroid array of 0.625 pF MIM units
inside a ring of dummies, R1 is 48 interleaved strips for each side with
dummy strips at the edges, and SU runs on the axis between grounded walls
under a metal-3 roof. The picture is made by ``make picture``.

.. image:: stage1_layout.png

10. Design review
=================

The plan and the first cut of the channel were reviewed by working
concrete cases through them. The table below sums up each finding on the
single channel (R1 to R20) and the run that covers it. The findings on the
signed-off channel and on the receiver's plan (R21 to R45), with their
coverage on the receiver, are in doc/design_review.rst, section 2, which
also gives the failing cases in full.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - id
     - finding
     - fix
     - covered by
   * - R1
     - stage one's speed-up decay passes through stage two's high-pass
     - t1 at most 0.2 us and t2 at most 0.5 us at ss_cold, 5 us window
     - settling rows, met
   * - R2
     - held-off IF node had no DC path in .ac and .noise
     - 11 Mohm bias element from each IF node to VCM
     - ac and noise print the IF nodes
   * - R3
     - a probe on one half of stage one cannot see its common-mode loop
     - both halves opened together, common and differential mode
     - stability and stage1_loop, met
   * - R4
     - transmission gates at output nodes stop conducting at ss_cold
     - NMOS switches at the virtual-ground ends of R1s and R2s
     - conversion, settle and stability at ss_cold, met
   * - R5
     - a tone present while the switches open is frozen as DC
     - the tone starts at the end of the window
     - conversion stimulus; with the tone on while the switches open the
       settling row fails
   * - R6
     - CI time did not close
     - CPU budget per run and for the whole CI
     - CI CPU time, recorded
   * - R7
     - opamp_ln under-budgeted for its gm
     - 0.7 mW for each opamp_ln
     - noise at ff_hot and power, met
   * - R8
     - gain centre 1.2 dB under the upper limit
     - stage two's gain of 5
     - conversion gain, met
   * - R9
     - sensitivity mixed available power and pin voltages
     - the model works in pin voltages in the 50 ohm convention
     - model tests with known answers, met
   * - R10, R18
     - SU imbalance to the inverting inputs injects charge
     - SU on the axis between grounded walls, benches on the extraction
     - settling on the extracted core, met
   * - R11, R16
     - R1's body capacitance and mismatch statistics were misstated
     - sectioned R1 with its body capacitance, mult equal to m
     - settling rows, met
   * - R12
     - level convention and carrier tolerance unstated
     - convention stated, ``make carrier``
     - section 6
   * - R13, R20
     - noise and stability not at the carrier's operating point
     - IF nodes set to VCM plus and minus 113 mV by noiseless sources
     - noise and stability at every corner, met
   * - R14
     - power-up depends on the RF coupling capacitor
     - RF biased by its own divider, 82 pF stated
     - power bench, met
   * - R15
     - the extracted core could break CI's time
     - merged fingers, R1 four strips to a section
     - CI CPU time, recorded
   * - R17
     - operating points found only by the transient fallback
     - operating point in the reset state
     - no fallback in the sign-off run
   * - R19
     - numerical noise as large as the effects measured
     - -40 dBm tone, 25 ps step limit, floor printed
     - paired runs agree within 0.001 dB
