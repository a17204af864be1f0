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
cut of the whole channel. The last column states whether that test has run
on the design as it stands, and with what result; unless it says
otherwise, the figure comes from the sign-off run of the final commit
(design notes, section 2).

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
       step of 7 to 9.5 mV.
     - medium
     - the tone starts at the end of the window, because a tag answers no
       earlier than the link's T1 after the reader stops
     - conversion stimulus (tone from 5.875 us, where the window ends)
     - run as the conversion stimulus; the frozen-tone case itself (tone
       on while the switches open) was not simulated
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
