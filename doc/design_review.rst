=============================================
isar-carrier: design review findings
=============================================

1. Findings
===========

The plan was reviewed before design work by reviewers who worked concrete
cases through it: headroom, range, stability and start-up at the worst
corner, the counter's sequences and the CPU time of the longest run. The
table below keeps each fault that was shown, its fix and the test or run
that covers it. R12 to R20 come from the same kind of review of the first
cut of the whole channel. The last column states whether that test had run
on the signed-off single channel, and with what result; unless it says
otherwise, the figure comes from that channel's sign-off run (commit
439bec0; design notes, section 2). Section 2 gives the receiver's coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - run yet
   * - R1
     - Stage one's own speed-up decay 1 + 3e^(-t/t1) passes through stage
       two's high-pass. With t1 = t2 = 0.6 us the output 4 us after the step
       is 32 mV at tt and up to 53 mV at ss_cold, against 20 mV.
     - high
     - t1 = R1s Cf at most 0.2 us and t2 = R2s C2 R5/R6 at most 0.5 us at
       ss_cold, a 5 us window, residue budgeted with both exponentials
     - conversion and settle at ss_cold, settling_mismatch
     - run on the extracted core: settling 0.60, 0.34 and 0.62 mV at tt,
       ss_cold and ff_hot, worst of 16 mismatch samples 3.05 mV (met)
   * - R2
     - With LOP high and LON low the held-off IF node had no DC path, so
       gmin put it near 0 V and the .ac and .noise benches ran from a bias
       point that never occurs.
     - high
     - a res_high_po bias element of at least 10 Mohm from each IF node to
       VCM, with its 1.6 nV/rtHz in the noise budget
     - ac and noise at every corner print the IF node voltages
     - run: IF nodes within 0.3 mV of VCM at every corner in the ac bench
       (met)
   * - R3
     - Cg couples the two stage-one amplifiers, so a probe on one half
       reads 72 degrees where the common-mode loop has 38 degrees.
     - high
     - both halves opened together at FBP and FBN and driven in common and
       differential mode, in both S1 states; opamp_ln designed for the
       common-mode feedback factor of about 0.84
     - stability (loops s1_cm and s1_dm); stage1_loop on the drawn core
     - run on the extracted core: stage1_loop 62.0 degrees at worst
       (common mode, S1 closed, ff_hot); every loop of the channel 58.8
       degrees at worst (met)
   * - R4
     - Transmission gates at output nodes stop conducting between about
       0.8 and 1.25 V at ss_cold, where stage one's output sits after the
       step.
     - medium
     - S1 and S2 are NMOS switches at the virtual-ground ends of R1s and
       R2s, with on-resistance under 5 % of R1s or R2s
     - conversion and settle at ss_cold; stability with S1 and S2 closed
     - run: conversion and settle met at ss_cold; every loop met with S1
       and S2 closed
   * - R5
     - A tone present while S1 and S2 open is frozen on Cf and C2 as a DC
       error comparable to its own amplitude at the output, which fails
       the settling row.
     - medium
     - the tone starts at the end of the window, because a tag answers no
       earlier than the link's T1 after the reader stops
     - conversion stimulus (tone from 5.875 us, where the window ends)
     - conversion stimulus, tone from the end of the window; with the
       tone on while the switches open the settling row fails
   * - R6
     - CI time did not close: about 310 us of 900 MHz transients, past
       120 minutes on 2 cores with a fault on the settling row.
     - medium
     - at most 0.3 CPU minutes per simulated microsecond, settle from the
       operating point, circuit faults on ac, noise and stability
     - CPU time of one conversion run at tt and of the whole CI run, in
       the design notes
     - run: the two-channel conversion bench takes more than the 0.3 CPU
       minutes per simulated microsecond, since R19's 25 ps step limit
       doubled it; the whole CI run stays inside its 10,000 CPU seconds
       (design notes, section 2)
   * - R7
     - opamp_ln at 0.42 mW gives gm of only 0.9 mS, and noise at ff_hot
       reaches 11.1 to 11.9 nV/rtHz against 12.
     - medium
     - 0.7 mW for each opamp_ln, 2.15 mW in all
     - noise at ff_hot, power at tt
     - run: 10.06 nV/rtHz at ff_hot, 2.10 mW at tt (met)
   * - R8
     - Non-overlapping switches with a large Cif give the mixer +2.9 to
       +3.6 dB, which put the gain centre 1.2 dB under the upper limit.
     - medium
     - stage two's gain is 5 (R6/R5 = 4), centre 28.9 dB
     - conversion_gain at every corner
     - run on the extracted core: 28.72 to 29.01 dB over the three
       corners (met)
   * - R9
     - The sensitivity estimate mixed available power (-174 dBm/Hz) with
       open-circuit pin voltages and read 6 dB optimistic.
     - medium
     - the model works in pin voltages in the 50 ohm convention
     - model tests with known answers (tests/test_model.py)
     - run: a 50 ohm source alone, the level convention (-5 dBm is
       178 mV, -70 dBm 100 uV) and a hand-computed sensitivity of
       -81.43 dBm for 12 nV/rtHz in 250 kHz all pass
   * - R10
     - A 10 fF imbalance of the drawn SU wire to the two stage-one inverting
       inputs puts 18 fC into Cf when SU falls, 18 mV at the output, which
       the schematic benches cannot see.
     - medium
     - the conversion, settle, ac and noise benches take the extracted
       stage-one core once it is drawn
     - conversion and settle on the extracted core
     - run: the extraction couples 0.034 fF from SU to each inverting
       input; settling 0.62 mV at worst, 3.05 mV in the worst mismatch
       sample (met)
   * - R11
     - R1 as 12 Mohm of res_high_po is about 13 mm of poly with its body
       capacitance still charging when S1 opens; the stored error is about
       4.6 mV differential after stage one, 23 mV at the output.
     - medium
     - R1, R2 and the IF bias elements are simulated as ten or more series
       sections, each with its own substrate capacitance, so the body's
       charging is in every bench; its residue is in the settling budget
     - conversion and settle at every corner
     - run on the extracted core: settling 0.60, 0.34 and 0.62 mV at tt,
       ss_cold and ff_hot, worst of 16 mismatch samples 3.05 mV (met)
   * - R12
     - The benches apply -5 dBm as 178 mV peak at the RF pin (a matched
       50 ohm port), and nothing showed the channel above that level.
     - medium
     - the level convention and the matched input are stated in the README
       and the datasheet; ``make carrier`` steps the carrier to -2, 0 and
       +1 dBm at tt and ss_cold
     - ``make carrier``, recorded in the design notes
     - run: see the datasheet, section 6
   * - R13
     - The noise bench's carrier case lifted VCM by 71 mV, so IFN sat at
       0.521 V instead of 0.337 V and the N-side pairs were never tested
       low.
     - medium
     - IFP and IFN at VCM plus and minus 113 mV with VCM undisturbed
       (noiseless bench sources), printed with the pairs' source-drain
       voltages and checked to 1 mV by the measurement
     - noise at every corner and at the crossings
     - run: 10.06 nV/rtHz at worst (ff_hot), 10.18 at the crossings
       (met)
   * - R14
     - A board's discharged coupling capacitor held VCM low after
       power-up (54 ms with 1 uF), and the power bench read power with
       VCM still 50 mV low.
     - medium
     - 82 pF coupling capacitor stated; RF biased by a divider of its own;
       the power bench prints the power-up time and reads power after it
     - power at tt
     - run: VCM settles in 3.8 us, the output common mode in 76 us;
       2.10 mW (met)
   * - R15
     - The extracted core could multiply the transients' CPU time by 3
       to 5 and break CI's time.
     - high
     - parallel fingers merged with mult equal to m, shorted dummies left
       out, R1 four strips to a section, receive start at 0.75 us
     - CPU time of one extracted conversion run at tt and of the whole CI
     - run: 1.11 times the schematic's CPU time; whole CI inside 10,000 CPU
       seconds
   * - R16
     - m copies drew one finger's mismatch for the whole device, and the
       notes gave each R1 0.5 pF of body capacitance instead of 1.67 pF.
     - medium
     - mult equal to m in the schematic cells and on every merged device
       of the extraction; notes corrected
     - settling_mismatch on the extracted core
     - run: worst of 16 samples 3.05 mV (met)
   * - R17
     - Two of 16 mismatch samples found their operating point only by
       ngspice's transient fallback, with S1 and S2 open.
     - low
     - SPEEDUP held at its reset value until the counter has set it, so
       the operating point is the reset state
     - settle samples and conversion runs with no transient fallback
     - run: no "Transient op" in any of the 16 samples or 3 conversion
       runs
   * - R18
     - Only about 3.5 fF of SU imbalance to the inverting inputs is left
       before the settling row fails.
     - medium
     - SU on the core's axis between grounded walls under a met3 roof,
       switches mirrored about the axis
     - conversion and settle on the extracted core
     - run: 0.034 fF from SU to each inverting input, imbalance under
       0.001 fF; settling met
   * - R19
     - The 900 MHz transients carried numerical noise as large as the gain
       drop they measure (0.5 dB of spread).
     - high
     - -40 dBm tone, 25 ps step limit in the conversion and settle
       benches and the model's reference, the floor near the tone printed
       by the bench
     - two conversion runs at tt and ff_hot that differ only in the
       clock's edges, and the same for the 16 settle samples
     - run: agree within 0.0003 dB on gain_db and gain_drop_db and within
       0.006 mV on every settling figure; floor 70 to 79 dB under the tone
       (design notes, section 5)
   * - R20
     - No loop was analysed at the carrier's operating point.
     - medium
     - the stability bench runs every loop at the carrier's point too
     - stability at every corner and at the crossings
     - run: 58.8 degrees at worst, stage two's common-mode loop under the
       carrier at ff_hot (met)

2. Findings on the signed-off channel and the receiver's plan
==============================================================

The signed-off channel was reviewed again as a whole (cells, benches,
measurements, model, layout scripts, extraction, counter, flow, faults and
documents), and the plan for the quadrature receiver and the filter was
reviewed before either was built. R21 to R40 come from the first review,
R41 to R45 from the second. The table keeps each finding, its fix and the
test or run that covers it, and states whether that has run on the
receiver as it stands. Unless a row names another run, a figure comes from
the sign-off run of ``.ci/run`` on a clean clone of commit 33cc988 (design
notes, section 11.4). R24, R25, R31, R33, R43 and R44 were run with the
Bessel filter (design notes, section 13), and their rows name those runs.
R36 to R39 belong to later work (the second drawn core) and are open. R35
and R42 were run again on the repaired receiver (section 3).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - run yet
   * - R21
     - The stability bench wrote only the P half of every loop pair, and a
       loop that never reached a loop gain of one dropped out of pm_min.
     - medium
     - both halves written and the worse taken in each mode; a fixed list
       of loops in benches/measure.py must be written and cross unity, and
       a listed loop that is missing or does not cross fails the bench
     - stability and stage1_loop at every corner; measurement tests with
       N worse than P in both orders, a listed loop that never crosses and
       one that is missing
     - run: both halves at tt, ss_cold and ff_hot; worst 63.0 degrees at ff_hot; every listed loop crossed unity (met)
   * - R22
     - The noise and stability benches set 113 mV of carrier DC on each IF
       node, where the transistor mixer gives more.
     - medium
     - each deck runs its own mixer (I and Q mixers on one pin, stage-one
       loads, four-phase LO) for 100 ns under the -5 dBm carrier, prints
       the IF DC of each side and pins the operating point to it; the
       point check compares against the measured figure
     - noise and stability at every corner; measurement tests with another
       offset and a points file without it
     - run: carrier DC on IFP/IFN 171/167 mV at tt, 168/168 mV at ss_cold, 170/166 mV at ff_hot (25 % LO); every point check passed
   * - R23
     - The settling figure was a 2 us mean, not the output 8 us after
       receive start.
     - medium
     - the conversion bench takes the output at the instant from the tone
       fit's offset, slope and curvature; the settle bench averages 10 ns
       (nine LO periods) centred on the instant
     - conversion and settle; measurement tests with a 0 to 30 mV ramp
       and a 25 mV ring at 250 kHz
     - run: unit tests pass; figures in every conversion and settle run
   * - R24
     - The measurement tests would pass seven of ten one-line slips.
     - medium
     - tests with unequal channels, sloped densities and an end-to-end
       sensitivity check
     - unit tests; each slip applied to a copy of the code by hand
     - run: of the ten slips, the clear channel's settling and gain and
       the doubled reciprocal noise were caught before; tests with unequal
       channels, sloped noise densities, a phase-noise point between table
       entries and an end-to-end sensitivity figure now catch every slip
       (design notes, section 13.3; unit tests pass) (met)
   * - R25
     - The sensitivity estimate hangs on an unstated 2 ns leakage delay.
     - medium
     - the leakage model and a table of sensitivity against delay in the
       datasheet
     - model record
     - run: the model bench prints the sensitivity at 2, 5, 10 and 20 ns
       and the delay of the stretch row (2 ns); -79.1, -71.6, -65.6 and
       -59.6 dBm at tt through the filter, the same within 0.2 dB at
       ss_cold and ff_hot (datasheet, section 5)
   * - R26
     - The ac bench and the model's stage runs could take a fallback
       operating point unseen.
     - low
     - the ac bench writes its IF node voltages and the measurement checks
       them; the model bench fails on "Transient op" in its own logs
     - ac and model at every corner
     - run: ac points checked at every corner; no model log holds "Transient op" (met)
   * - R27
     - Stimulus constants were copied between the decks and measure.py.
     - low
     - the conversion, settle and iq decks write their stimulus (tone
       level, tone offset, receive start, tone start, fit end) to
       stimulus.txt, which the measurement reads; a missing or garbled file
       fails
     - unit tests with another tone level (conversion and iq)
     - run: unit tests pass
   * - R28
     - The level convention's basis contradicted itself.
     - low
     - levels are the open-circuit voltage of the bench's 50 ohm source;
       the conversion bench prints the carrier's amplitude at the pin
       against it (carrier_pin_ratio)
     - datasheet, section 3; conversion
     - run: carrier_pin_ratio 0.965 to 0.972 at the three corners
   * - R29
     - A Q path with the 50 % LO would lose 3.5 to 9.4 dB through the
       shared hold capacitors.
     - high
     - four-phase LO, each phase 22.0 % of the period (244 ps) at half
       swing; gain re-centred on stage two
     - overlap bench at every corner; the receiver's conversion and iq
       benches
     - run: no adjacent switches conduct together at tt, ss_cold or ff_hot
       (gap 41 to 88 ps, overlap bench, scratch runs); iq gain of each
       path 28.89/28.89 dB at tt, 28.91/28.91 dB at ss_cold, 28.90/28.90 dB at ff_hot
   * - R30
     - A behavioural max() stood between the counter and the channel, the
       power bench held SPEEDUP and both LO phases high from t = 0, and
       every receive window started inside the window after reset.
     - medium
     - SPEEDUP comes from the kit's or2b cell with B_N on RST_N (the
       reset state at the operating point comes from the cell); the power
       bench holds RST_N low through the supply ramp with every LO phase
       low, then a legal four-phase LO; SU_LEN reads 0 at reset release
       and 40 before RX_EN, so S1 and S2 are open when the carrier arrives
     - conversion and settle from idle at every corner; power
     - run: conversion from idle at every corner, settling 0.30, 0.09, 0.51 mV at tt, ss_cold, ff_hot; power 2.06 mW per path, power-up 107 us
   * - R31
     - Stage two cannot drive a filter, and its bench load is an ideal
       1 pF.
     - medium
     - the filter's input network as stage two's load; stage two's output
       stage sized for it
     - conversion with a -30 dBm tag; stability with the filter's load
     - run: every bench that runs the channel loads stage two with the
       filter or its input network; 70 uA pull-up; a -30 dBm tag under
       the carrier compresses by at most 0.012 dB at tt, ss_cold and
       ff_hot (R51); stability with the filter met at every corner (met)
   * - R32
     - The schematics missed bottom-plate and wire capacitance.
     - medium
     - bottom-plate estimates (12.4 aF/um2 of met3) on the servo's C2 and
       Miller capacitors, the stage-two op-amp's Miller capacitor and the
       IB filters; wire loads in the op-amp, the servo, the receiver and
       the bias block
     - stability at every corner
     - run: stability at every corner, worst 63.0 degrees (met)
   * - R33
     - Stage two's common mode has a gain of 5 above 16 kHz, and its
       power-up takes 76 to 108 us.
     - medium
     - a faster common-mode reference kept out of the loops
     - power-up time; a supply-step record
     - run: 250 kohm and 1 pF (0.14 us) from stage two's inputs; a step of
       the input common mode settles in 0.23 to 0.61 us; a 10 mV supply
       step recovers within 0.25 mV in 6.4 us at tt and 9.2 us at fs_tt
       against 34.6 and 39.3 us (design notes, section 13.2); power-up of
       stage two's common mode 40.2 us at tt (met); the servo's
       common-mode offset stays open
   * - R34
     - The extraction gave each shorted dummy transistor its node's whole
       junction area (4,579 um2 on a tail drawn with 417.6 um2).
     - high
     - such transistors dropped; the extraction fails where a net carries
       more junction area than Magic's .ext records draw on it
     - extraction tests (the tail's 417.6 um2 as the known answer, a
       merged test netlist with a shorted dummy); every bench on the
       extracted core
     - run: the tails carry 374.1 um2 against 417.6 um2 drawn; every
       figure of this table is on the corrected netlist
   * - R35
     - The counter's reset state can lock the window on.
     - medium
     - load also when SPEEDUP is high with nothing left to count; SU_LEN
       held to 48
     - logic bench with the partial release; a reset test
     - run: logic bench with partial releases in both orders and SU_LEN
       49 and 63, reset test with start_q released an edge early; 0
       failed checks and 0 unknown outputs; the landed counter fails the
       same benches with 442 (met)
   * - R36
     - The counter's routed GDS never sees the kit's DRC.
     - medium
     - the kit's KLayout deck on the final GDS
     - flow bench
     - open, later work
   * - R37
     - The op-amps' Miller capacitors extract 4 % high under a met4 sheet.
     - low
     - bars over the Miller capacitors
     - stage1_loop
     - open, later work
   * - R38
     - The merged R1 sections lump their capacitance unevenly between P
       and N.
     - low
     - walk every chain from the same end
     - an extraction test with mirrored chains
     - open, later work
   * - R39
     - opamp_ln's degeneration resistors are drawn apart.
     - low
     - halves in common centroid with end dummies
     - stage1 DRC and LVS; settle under mismatch
     - open, later work
   * - R40
     - CI's CPU time was under-stated.
     - medium
     - the budget is a ratio to the landed channel's CI on the same
       machine, both on clean clones with nothing else running
     - the CI run's time, recorded
     - run: the signed-off channel's ``.ci/run`` took 6182 CPU s and the receiver's 9694 CPU s on the same machine, 1.57 times against 1.10 (missed, open)
   * - R41
     - The receiver's CPU budget did not close.
     - high
     - resistor sections cut where no figure moves, shorted dummies and
       dummy strips dropped, parallel wiring capacitors merged, receive at
       0.5 us after an earlier reset release, the power bench's slow LO cut
       to 10 us; the filters stay out of the 900 MHz transients
     - the CI run's time; the timed runs in the design notes
     - run: every lever that held its figures taken (design notes, section 11.4); the whole run still 1.57 times the channel's, 26 min on 8 cores (missed, open)
   * - R42
     - A second transient in the conversion deck returns no vectors.
     - high
     - each path's clear gain is fitted on the same path before receive
       start, in the carrier transient (R47); imbalance, phase error and
       the receiver's main function come from the iq deck
     - conversion and iq at every corner
     - run: conversion prints both paths' loaded and clear gains, drops and settling in one transient; iq prints both paths, imbalance at most 0.0005 dB and phase error at most 0.014 degrees (met, sign-off run of commit 7d39690)
   * - R43
     - 0.3 mW per path cannot meet the filter's drive, noise and group
       delay.
     - high
     - about 0.8 mW per path with class-AB outputs
     - filter benches
     - run: four 16-transistor class-AB op-amps of 68 MHz, 0.89 mW per
       filter at tt and 3.08 mW per path; Q and f0 predistorted at tt;
       group-delay error 0.49, 0.60 and 1.58 % at tt, ss_cold and ff_hot;
       filter noise at most 55.6 nV/rtHz (met at the three corners; the
       crossed corners miss, design notes section 13.4)
   * - R44
     - The filter's untrimmed cut-off spread broke the response row.
     - medium
     - nominal cut-off near 2.85 MHz
     - filter ac at every corner
     - run: cut-off 2.829, 2.322 and 3.569 MHz and rejection at least
       23.5 dB at tt, ss_cold and ff_hot (met); at the crossed corners the
       cut-off spans 2.03 to 4.10 MHz and needs a trim (open,
       signoff/pending)
   * - R45
     - The 3 dB carrier margin fails at ss_cold as first planned.
     - medium
     - the margin stated as 240 mV per side; input range of their own in
       stage one's and stage two's pairs
     - ``make carrier`` with the phase sweep at every corner, recorded
     - run: every figure met at -2 dBm at every corner and all three phases (``make carrier``, 2026-12-20); the highest level met is 0 dBm at tt and ff_hot and -2 dBm at ss_cold. The pairs' input range was not changed

3. Findings on the quadrature receiver
======================================

The landed receiver was reproduced on a clean clone and read as a whole,
with its conversion waveforms, and its plan for the benches and the
filter's budget was worked again. R54 and R55 come from its first run at
the eight crossed corners. Unless a row names another run, a figure comes
from the sign-off run of ``.ci/run`` on a clean clone of commit 7d39690
(design notes, section 12.5). R51 to R53 and R55 were run with the
Bessel filter (design notes, section 13).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - run yet
   * - R46
     - The receiver's CI takes twice its 30-minute aim on a slower
       machine, and no numerical lever is left.
     - high
     - the locked coverage sets the CPU time; cpu_budget stays printed as
       out of reach with its best figure; the separate clear I path goes;
       new work is held to a ratio of the landed receiver's CI
     - both CI runs timed on one machine
     - run: two back-to-back pairs on clean clones on this machine, in
       both orders: landed 12,175 and repaired 12,047 CPU s (32 min 37 s
       and 33 min 1 s), then repaired 13,092 and landed 17,193 CPU s
       (35 min 41 s and 46 min 15 s), 0.989 and 0.761 times against at
       most 1 (met; design notes, section 12.5); cpu_budget stays in
       signoff/pending, out of reach of the signed-off channel's budget
   * - R47
     - Splitting the conversion deck by path would judge the Q path where
       it settles best.
     - medium
     - the conversion deck keeps the whole receiver at phase 0; each
       path's clear gain is fitted on the same path before receive start
     - conversion at every corner; landed against new figures
     - run: no figure moved by more than 0.05 dB or 1 mV on the same
       circuit (design notes, section 12.2); sign-off run: I gain 28.89 to 28.92 dB, drop at most
       0.016 dB, settling at most 0.44 mV; Q gain 28.84 to 28.90 dB, Q drop
       at most 0.065 dB, Q settling at most 1.62 mV (met)
   * - R48
     - The LO's non-overlap rested on scratch runs.
     - low
     - a row of the project's own, lo_overlap, 0 ps under the carrier at
       every corner
     - overlap at every corner
     - run: lo_overlap 0 ps at tt, ss_cold and ff_hot, the smallest gap
       between phases 41 ps at ff_hot (met)
   * - R49
     - The carrier record blamed the input pairs where the servo's swing
       ends as well.
     - low
     - the conversion bench prints the I path's operating point at the
       settling instant, and the notes name each failing row's limit
     - the carrier record's operating points
     - run: named from the landed record's operating points and from
       the repaired receiver's rows at phase 0, 0 and +1 dBm, at tt,
       ss_cold and ff_hot (design notes, section 12.4): the servo's swing
       in every failing row (YN 9 to 34 mV), the P-side pairs' input range
       as well at ss_cold (P tail 116 to 145 mV); the other levels and
       phases were not run again
   * - R50
     - A stray copy of the extractor was committed.
     - low
     - removed
     - the tree
     - done
   * - R51
     - The largest tag's swing is shown only into an ideal 1 pF.
     - medium
     - the filter's input network as the load, -30 dBm under 1 dB
     - a -30 dBm run at every corner with the filter's load
     - run: with a stand-in of the filter's input network (10 kohm to
       VDD/4 and 0.2 pF) a -30 dBm tag under the carrier loses 0.007,
       -0.011 and 0.012 dB at tt, ss_cold and ff_hot, HD3 -71.0, -71.4 and
       -67.1 dBc (met); at -20 dBm 0.31, 0.13 and 0.72 dB by the bench's
       single-tone fit, HD3 -30 to -33 dBc, outputs 0.02 to 0.97 V
       (record; design notes, section 13.2)
   * - R52
     - The filter's CPU allowance is used up by the iq bench alone.
     - medium
     - one iq run through both filters timed first; the clear I path's
       removal pays for part of it
     - the timed iq run; both CI runs timed
     - run: one iq run through both filters at tt took 1,105 CPU s before
       the other benches moved (2.7 times per iteration, same time points);
       the sign-off run of commit 50e4801 took 17,962 CPU s; the landed
       receiver's run after it had not ended at this record, so the 1.10
       budget is not shown (open, signoff/pending cpu_budget; design
       notes, section 13.5)
   * - R53
     - A wall-time target cannot come from the longest run.
     - medium
     - budgets on CPU time, wall time recorded
     - both CI runs timed on one machine
     - run: budgets on CPU time; the filter's CI took 1 h 14 min 13 s of
       wall time, set by the two stability runs at ff_hot and the settle
       samples (design notes, section 13.5)
   * - R54
     - Under the carrier at low supply, stage one's N-side input pair
       left saturation and the noise row lost its margin.
     - high
     - opamp_ln's degeneration 1.3 to 0.78 kohm; stage two's op-amp with
       2.2 kohm, a wider mirror and a shorter output device; the core
       redrawn and re-extracted
     - ``make crossed`` on the receiver, with each pair's source-drain
       voltage
     - run: ``make crossed`` on commit d2035cc, every row met at every
       crossing except the two power figures of R55, noise under the
       carrier at most 10.65 nV/rtHz (10.68 quiescent), A1N at least
       226 mV and A2N 223 mV, smallest margin 63.3 degrees (datasheet
       section 6); noise row 10.52 nV/rtHz (met)
   * - R55
     - Power-up passes the power bench's window at two crossings.
     - medium
     - the faster common-mode reference of R33
     - power at every crossing
     - run: with the faster reference of R33 alone the power bench still
       read 131.3 us at fs_tt, because its 10 us slow LO left the IF nodes
       7 mV short; with the slow LO at 9 MHz to 40 us, power-up took 40.1
       to 41.9 us at the three corners and the eight crossings (scratch
       runs with a stand-in for the filter's input network) and 40.2 us at
       tt in the sign-off run (met at the locked corners; the bench was
       not run at the crossings with the filter)
