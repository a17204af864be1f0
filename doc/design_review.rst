=============================================
isar-carrier: design review findings
=============================================

1. Findings
===========

The plan was reviewed before design work by reviewers who worked concrete
cases through it: headroom, range, stability and start-up at the worst
corner, the counter's sequences and the CPU time of the longest run. The
table below keeps each fault that was shown, its fix and the test or run
that covers it. The last column states whether that test has run on the
design as it stands, and with what result.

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
     - run: settling 1.4, 2.9 and 2.2 mV at tt, ss_cold and ff_hot, worst of 16 mismatch samples 10.6 mV (met)
   * - R2
     - With LOP high and LON low the held-off IF node had no DC path, so
       gmin put it near 0 V and the .ac and .noise benches ran from a bias
       point that never occurs.
     - high
     - a res_high_po bias element of at least 10 Mohm from each IF node to
       VCM, with its 1.6 nV/rtHz in the noise budget
     - ac and noise at every corner print the IF node voltages
     - run: IF nodes within 0.3 mV of VCM at every corner in the ac bench (met)
   * - R3
     - Cg couples the two stage-one amplifiers, so a probe on one half
       reads 72 degrees where the common-mode loop has 38 degrees.
     - high
     - both halves opened together at FBP and FBN and driven in common and
       differential mode, in both S1 states; opamp_ln designed for the
       common-mode feedback factor of about 0.84
     - stability (loops s1_cm and s1_dm); stage1_loop on the drawn core
     - run on the schematic: smallest stage-one margin 61.7 degrees (common mode, S1 closed, ff_hot); stage1_loop waits for the drawn core
   * - R4
     - Transmission gates at output nodes stop conducting between about
       0.8 and 1.25 V at ss_cold, where stage one's output sits after the
       step.
     - medium
     - S1 and S2 are NMOS switches at the virtual-ground ends of R1s and
       R2s, with on-resistance under 5 % of R1s or R2s
     - conversion and settle at ss_cold; stability with S1 and S2 closed
     - run: conversion and settle met at ss_cold; every loop met with S1 and S2 closed
   * - R5
     - A tone present while S1 and S2 open is frozen on Cf and C2 as a DC
       step of 7 to 9.5 mV.
     - medium
     - the tone starts at the end of the window, because a tag answers no
       earlier than the link's T1 after the reader stops
     - conversion stimulus (tone from 7.125 us)
     - run as the conversion stimulus; the frozen-tone case itself (tone on while the switches open) was not simulated
   * - R6
     - CI time did not close: about 310 us of 900 MHz transients, past
       120 minutes on 2 cores with a fault on the settling row.
     - medium
     - at most 0.3 CPU minutes per simulated microsecond, settle from the
       operating point, circuit faults on ac, noise and stability
     - CPU time of one conversion run at tt and of the whole CI run, in
       the design notes
     - run: 0.43 CPU minutes per simulated microsecond at tt (over the 0.3 budget); whole sign-off run 18 minutes on 8 cores
   * - R7
     - opamp_ln at 0.42 mW gives gm of only 0.9 mS, and noise at ff_hot
       reaches 11.1 to 11.9 nV/rtHz against 12.
     - medium
     - 0.7 mW for each opamp_ln, 2.15 mW in all
     - noise at ff_hot, power at tt
     - run: 10.6 nV/rtHz at ff_hot, 2.01 mW at tt (met)
   * - R8
     - Non-overlapping switches with a large Cif give the mixer +2.9 to
       +3.6 dB, which put the gain centre 1.2 dB under the upper limit.
     - medium
     - stage two's gain is 5 (R6/R5 = 4), centre 28.9 dB
     - conversion_gain at every corner
     - run: 28.9 to 29.4 dB over the three corners (met)
   * - R9
     - The sensitivity estimate mixed available power (-174 dBm/Hz) with
       open-circuit pin voltages and read 6 dB optimistic.
     - medium
     - the model works in pin voltages in the 50 ohm convention
     - a model test with a known answer (the model is not built yet)
     - not yet: the model is pending
   * - R10
     - A 10 fF imbalance of the drawn SU wire to the two stage-one inverting
       inputs puts 18 fC into Cf when SU falls, 18 mV at the output, which
       the schematic benches cannot see.
     - medium
     - the conversion, settle, ac and noise benches take the extracted
       stage-one core once it is drawn
     - conversion and settle on the extracted core
     - not yet: the core is not drawn (pending as extracted_core_benches)
   * - R11
     - R1 as 12 Mohm of res_high_po is about 13 mm of poly with its body
       capacitance still charging when S1 opens; the stored error is about
       4.6 mV differential after stage one, 23 mV at the output.
     - medium
     - R1, R2 and the IF bias elements are simulated as ten or more series
       sections, each with its own substrate capacitance, so the body's
       charging is in every bench; its residue is in the settling budget
     - conversion and settle at every corner
     - run: settling 1.4, 2.9 and 2.2 mV at tt, ss_cold and ff_hot, worst of 16 mismatch samples 10.6 mV (met)1
