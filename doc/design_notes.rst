=================================
isar-carrier: design notes
=================================

1. Design failures
==================

Each failure met while the channel was built is listed with its cause and
fix. The block-level figures (op-amp noise, stage gains, settling times and
margins of single blocks) come from block testbenches run at the named
corner while the blocks were sized; those testbenches are not part of the
repository. The channel-level figures come from the benches in benches/.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - failure
     - cause
     - fix
   * - Speed-up window half as long as SU_LEN in the first d_cosim run
       (16 clock cycles for SU_LEN = 32)
     - The adc_bridge had a band between in_low and in_high, so the clock
       passed through x on each edge, and both 0 to x and x to 1 are
       rising edges to the counter.
     - One threshold at VDD/2 (in_low = in_high) in every input bridge.
   * - opamp_ln and opamp input noise of 15.7 and 45 nV/rtHz in the first
       sizing
     - Flicker noise of the nfet_01v8 mirror load, about eight times that of
       the lvt PMOS pair.
     - Source degeneration of the mirror with res_high_po (1.3 kohm in
       opamp_ln, 3.4 kohm in opamp), wider input pairs and, in opamp, more
       tail current. The degeneration is capped by the input pair's drain
       headroom at ff_hot.
   * - Input pair of opamp in triode at ss_cold
     - A long narrow mirror put the pair's drains near 0.9 V.
     - Wider mirror devices, drains now near 0.78 V.
   * - Stage-one gain 12.96 dB with Cg = 1.5 Cf
     - The op-amp's input capacitance (about 2.2 pF) adds to Cg in the
       differential gain.
     - Cg = 6.4 pF, giving 12.03 dB at tt.
   * - Stage-one settling to 1 mV took 1.17 us at ss_cold with R1s = 28 kohm
     - A 0.7 V excursion after clipping needs about 6.5 time constants.
     - R1s = 22 kohm (R1s Cf = 0.14 us at ss_cold).
   * - S1 on-resistance 2.2 kohm (10 % of R1s) at 0.2 um2 of gate
     - Low overdrive at ss_cold with the source near 0.56 V.
     - S1 is 2.8 um / 0.15 um, 1.05 kohm at ss_cold (4.5 % of R1s).
   * - R1 makes about twice the noise current of 4kT/R1 at 200 kHz
     - Each section's substrate capacitance makes the 12 Mohm line
       electrically long at 200 kHz.
     - None in the schematic; the channel still meets the noise row. It is
       carried into the noise budget.
   * - A2 common-mode margin 58.5 degrees at ff_hot
     - The servo's outputs have a high common-mode impedance above the CMFB
       bandwidth.
     - Cc 1.85 pF and Rz 4 kohm in opamp (64 degrees).
   * - Stage-two settling 3.1 us at ss_cold with R2s = 56 kohm
     - t2 too close to the window's needs after clipping.
     - R2s = 47 kohm (2.5 us), S2 2.4 um wide (2.5 % of R2s).
   * - IB settles 2 to 2.8 us after a supply ramp, against 0.5 us planned
     - The IB filter capacitor returns to VDD, so at power-up only the
       bench's 10 uA pulls the 24 pF line away from VDD.
     - Open. The channel powers up with the counter in reset, and the power
       bench shows the blocks settled by 4 us.
   * - Noise bench read 124 nV/rtHz in its first run
     - The DC-coupled source at 0 V pulled RF, and through Rb the VCM
       divider, to 0.17 V before VCM was read.
     - The source is open for the first operating point and is connected
       at VCM afterwards.
   * - Stability figures of 270 and 447 degrees for the servo loops
     - The servo's own loop rises through unity with a leading phase (C2 in
       the return path), and its common-mode loop cut with S2 open has a
       right-half-plane pole, so the classical 180 + phase reading is
       meaningless there.
     - The margin at each unity crossing is the angle between T and -1,
       negative where T encircles -1 clockwise; the counter-clockwise turn
       of the common-mode loop with S2 open is printed (turns_sc_cm_open).
   * - Stability bench ran no loop: every ``if`` on the loop name failed
     - ngspice's control language compares vectors, not strings, in ``if``.
     - ``strcmp`` into a variable, then a numeric ``if``.
   * - Power bench gave no figure
     - ``meas ... at=5u`` fell outside the run, which ends just short of
       5 us, and the supply voltage was not saved.
     - Averages over 4 to 5 us, v(vdd) saved, node checks at 4.9 us.
   * - Power bench read VCM at 0.17 to 0.30 V at 5 us
     - The 1 uF and then 100 pF RF coupling capacitor, discharged at the
       supply ramp, pulled RF and through Rb the VCM divider down for
       20 ms or 2 us.
     - A 10 pF coupling capacitor (18 ohm at 900 MHz) in the power bench;
       the ac and noise benches keep 1 uF so that the source looks like
       50 ohm at baseband.
   * - First conversion run at tt read a gain drop of 0.79 dB and settling
       of 18.7 mV, close to both limits
     - 1.6 mV rms of numerical noise from the 100 ps step limit, and the
       settling drift leaking into the plain Fourier sum at 500 kHz.
     - 50 ps step limit, and the tone fitted together with an offset and a
       slope; the same circuit then read 0.06 dB and 0.38 mV at tt.
   * - Conversion run at tt over 25 CPU minutes and unfinished
     - XSPICE devices cut trtol to 1, and the pulse LO's four breakpoints a
       period restarted the step about 25 times a period.
     - xtrtol = 7 and a tanh-shaped LO without breakpoints, 100 ps step
       limit. A one-channel, 1 us run took 13 s against 28 s, with the IF
       DC within 0.3 % of a 10 ps pulse run (speed runs at tt).

2. Simulation time
==================

The 900 MHz transients dominate the CI time. The table gives the CPU time
that was measured for each, on the machine that runs CI (8 cores).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - run
     - CPU time
     - note
   * - conversion at tt, two channels of 14 us (28 us simulated), 50 ps
       step limit
     - 727 s (812 s wall in the whole run)
     - 0.43 CPU minutes per simulated microsecond, over the 0.3 budget of
       the plan; with a 100 ps limit it was 508 s (0.30) but left 1.6 mV rms
       of numerical noise on the output
   * - one settle sample at tt, 11 us
     - 250 to 312 s
     - wall time of each of 16 samples run in parallel on 8 cores (whole
       sign-off run); 0.38 to 0.47 minutes per simulated microsecond
   * - whole ``signoff run signoff/isar.toml``
     - 6613 s (1092 s wall)
     - every bench at three corners and 16 mismatch samples, 8 parallel
       ngspice runs
   * - ``.ci/run`` on a clean clone with an empty HOME
     - 5930 s (929 s wall)
     - unit tests, counter build and the whole sign-off run; verdict
       SIGNOFF OPEN, exit 0

3. Open observations
====================

Three items were seen in the runs above and are not yet resolved.

* In 2 of the 16 settle samples (samples 12 and 15) the operating point
  converged only through ngspice's transient fallback, after gmin and source
  stepping failed. At the operating point the counter's output bridge is
  low, so S1 and S2 are open and the stage-one and servo inputs reach DC
  only through 12 and 6.7 Mohm. Sample 12 with SPEEDUP held high by a
  source instead of the counter converged by dynamic gmin stepping, and with
  it held low it needed true gmin stepping (scratch runs of that sample's
  deck at tt). The transient starts with the counter in reset, so the
  speed-up switches settle every node before the carrier step at 2 us. The
  two samples read 8.6 and 2.3 mV, inside the spread of the other samples
  (2.3 to 10.6 mV).
* The noise bench sets the carrier's DC at the P side by driving RF, which
  the held-on switch joins to IFP, at VCM + 113 mV. The 5.6 uA that then
  flows through Rb pulls the VCM divider up by about 70 mV at tt, so the
  carrier case reads IFP 0.563 V and IFN 0.521 V instead of 0.563 V and
  0.337 V. Both stage-one inputs then sit higher than in operation, which
  takes headroom from the PMOS input pairs, so the case errs on the
  pessimistic side. It reads 8.96 nV/rtHz at tt against 8.88 at the
  quiescent point (whole sign-off run).
* The servo's CMREF filter (2 x 2 Mohm and 10 pF) and the IB line make the
  channel take more than 10 us to reach its operating point after a supply
  ramp. The power bench reads the supply current between 4 and 5 us, when
  the bias currents have settled, but stage two's output common mode is
  still moving then.

4. Loop measurement
===================

Every loop is opened at the pins that the blocks bring out, with a voltage
and a current injection (the double-injection method), and both halves of a
pair are driven together in common or differential mode. The margin at each
unity-gain crossing is the angle between T and -1. Two loops turn once
counter-clockwise around -1 (printed as ``turns_sc_cm_open`` and
``turns_sv_dm_closed``). Their opened circuits are unstable on their own:
with the common-mode feedback cut and S2 open, the servo's common mode has a
right-half-plane pole, and with the servo's C2 return cut and S2 closed, the
open servo sits inside the DC-cancellation loop. A single counter-clockwise
turn is then the stable case. The closed loops settle without ringing in the
conversion and settle transients at every corner. The common-mode halves of
the DC-cancellation and servo loops never reach a loop gain of one (about
-17 dB at most) and print their peak gain instead of a margin.

5. Settling budget with distributed R1
======================================

R1 and R2 are simulated as 12 series sections of res_high_po, each with
its own substrate capacitance at its ends, so the charging of the poly body
is part of every transient. With the kit's substrate capacitance (about
0.5 pF for each 12 Mohm R1) the slowest internal time constant of R1 is
about 0.6 us, well inside the 5 us window. The settling row reads 1.4, 2.9
and 2.2 mV at tt, ss_cold and ff_hot (whole sign-off run), which covers
the carrier step's residue, the body's charging, the switch charge and the
systematic offsets together. The coupling between the interleaved R1 of the
two sides is not in the kit's model and waits for the extracted core.
