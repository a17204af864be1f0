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

   * - Carrier channel's numerical error in the tone's band only 29 to
       33 dB under the tone at ff_hot; two conversion runs that differed
       only in the bench clock's edges disagreed by 0.12 dB on the gain
       drop (50 ps step limit, -40 dBm tone)
     - Each counter event moves the transient's step pattern against the
       LO, and the carrier's 900 MHz ripple on the IF nodes turns the
       truncation error into low-frequency noise.
     - 25 ps step limit: 68 to 71 dB, and the pair agrees within 0.001 dB.
       A step limit of one twentieth or one twenty-fourth of the LO period
       left 28 to 33 dB, reltol = 1e-4 gave 57 to 63 dB at twice the CPU
       time, and Gear integration moved the gain by 0.19 dB (scratch runs
       at ff_hot and tt on the schematic core).
   * - Conversion gain read 0.1 to 0.5 dB apart between runs with a -60 dBm
       tone
     - The tone stood only 10 to 20 dB above the numerical error.
     - The tone is -40 dBm (3.16 mV peak), which still reads the gain of a
       -50 dBm tone within 0.02 dB at tt.
   * - The channel's operating point was found with S1 and S2 open, and 2
       of 16 mismatch samples needed ngspice's transient fallback
     - The co-simulated counter gives no output at the operating point, so
       its bridge sits low.
     - receive.inc holds SPEEDUP at its reset value for the first 20 ns
       (the larger of the bridge and a bench source), so the operating
       point is the reset state. No sample of the sign-off run printed
       "Transient op".
   * - A deck with the counter stopped after its first analysis ("This VVP
       simulation has already run and can not be reused")
     - An op before the tran runs the co-simulation once already.
     - One analysis in every deck that holds the counter.
   * - Noise bench's carrier case read IFP 0.563 V and IFN 0.521 V at tt
     - Driving RF at VCM + 113 mV pushed 5.6 uA through Rb into the VCM
       divider, which rose 71 mV.
     - RF has its own divider, and a noiseless current source holds IFN at
       VCM - 113 mV; the bench prints both IF voltages, VCM and the pairs'
       source-drain voltages and fails when a point is 1 mV off.
   * - Newton's method failed at the carrier's operating point with
       voltage sources behind inductors at the IF nodes
     - A stiff DC loop through the held-on switch.
     - Current sources sized from each node's measured DC resistance, with
       one correction step.
   * - ngspice's ``continue`` in a four-deep ``foreach`` left the outer
       loops too, and the stability bench ran half of its loops
     - ngspice's control language.
     - The loop body is skipped with an ``if``.
   * - VCM stayed 50 mV low for tens of microseconds after power-up with a
       board's 82 pF coupling capacitor
     - Rb joined RF to VCM, and the discharged capacitor held RF low.
     - Rb returns to a divider of its own (four 26.7 kohm sections, VDD/4
       behind 20 kohm), which costs 30 uW and 0.03 nV/rtHz.
   * - Crossed corners: noise 58 and 74 nV/rtHz under the carrier and
       settling 57 and 67 mV at ff, 85 C, 1.62 V and at fs
     - The N-side input pairs of opamp_ln and opamp, with their input at
       VCM - 113 mV, came within 73 to 141 mV of leaving saturation,
       because the NMOS mirror and output devices set their drains.
     - The mirror and output NMOS of both op-amps are nfet_01v8_lvt. The
       A1N pair keeps 203 mV at ff, 85 C, 1.62 V, and every crossing meets
       every row (section 7). Halving the mirror degeneration instead left
       16 to 18 nV/rtHz there and raised ff_hot's noise to 11.7.
   * - The ac bench read 11.8 and 3.0 dB of flatness at two crossings
     - Newton's method failed there, and the default fallback transient
       was too short to settle the IF nodes.
     - A 3 ms fallback transient (``optran``), as in the noise bench.
   * - Network LVS found 51 resistors where 4 chains were drawn
     - The mirrored side's metal joins ran from strip a to strip b with
       a > b, so they missed the strips.
     - The ends of every join are sorted.
   * - KLayout and Magic DRC: licon.1 to .3 where the device tap strips met
       the rail's tap row, poly.8 at S1's uncontacted gate end, and 1320
       markers of licon.9 with psdm.5a in the op-amp
     - Overlapping tap strips, a 0.11 um poly end cap, and poly contacts
       0.23 um from p-taps (the rule is 0.235 um and counts taps).
     - Device taps start at the rail's top edge, a 0.13 um end cap, and a
       0.7 um gap from tap strip to diffusion.
   * - Overlapping via1 arrays at a resistor head merged into cuts longer
       than 0.15 um
     - Two arrays drawn over one another.
     - One array where head and bus overlap.
   * - Cf read 4.99 pF with 17.50 um units
     - The kit's MIM model narrows each side by 0.025 um.
     - 17.52 um units (5.004 pF for eight).
   * - Magic extracted 35 fF of met4 to met3 wiring over each MIM unit
       with a full met4 plate
     - Magic counts met4 over capm as wiring, though capm shields it.
     - Two met4 bars contact each unit's top plate. opamp_ln's 10 pF
       Miller capacitor keeps its full plate, so its extraction carries
       422 fF (4 %) more than the device, which errs towards more margin.
   * - Stage-one LVS: a device of each op-amp reached the rest of VSS only
       through the substrate
     - The op-amps' VSS rails joined the network's capacitor tap ring,
       which reaches the network's VSS rail only through the substrate.
     - Metal bars outside the network join both to the VSS rail.
   * - Magic met1.3a at the VSS strap of each op-amp
     - A notch where the strap met the op-amp's side stripe.
     - The strap overlaps the whole stripe width.
   * - Extracted resistors made no noise in .noise
     - Magic names each drawable res_high_po width as its own model
       (res_high_po_0p35 and so on), and those voltage-dependent models are
       noiseless in ngspice.
     - layout/extract.py writes the generic res_high_po at the drawn width,
       as the schematic has it (within 0.3 % in resistance).
   * - Extracted conversion run took 1.6 times the schematic's CPU time
     - The 28 shorted dummy MIM units of each core and the 96 R1 strips,
       each an instance of the kit's model with an inner node.
     - Shorted dummies are left out (they carry no current) and R1 is
       simulated four strips to a section, twelve per side as in the
       schematic: 1.11 times (section 2).
   * - Model's transistor reference read 0.03 to 0.17 dB under its 25 ps
       run with a 50 ps step limit, its numerical floor 37 dB under the
       tone
     - Without the carrier the channel still steps with the LO, and 50 ps
       left the same truncation noise in the tone's band as in the carrier
       channel.
     - The conversion bench's 25 ps limit: floor 87 to 91 dB under the
       tone, 60 s at tt (scratch runs at tt, extracted core).
   * - The model's mixer run held SU at 0 V from an ideal source, and its
       held mixer's LO pins had no source resistance
     - Written so in the first cut of the deck, found on reading it again.
     - SU comes from SPEEDUP through 1 kohm and the switch driver, and the
       held LO through 50 ohm, as in the other benches. Every model figure
       stayed within 0.001 dB and 0.001 nV/rtHz.
   * - Settle bench at ff_hot read 5.4 mV of settling where the
       conversion bench read 0.62 mV
     - Its 50 ps step limit left 15 mV rms of numerical noise on the output
       at ff_hot (1 to 2.5 mV at tt).
     - The settle bench runs at 25 ps, like the conversion bench: 0.91 mV
       at ff_hot and 0.08 mV rms of noise at tt (section 5).
   * - Conversion and settle runs ended 1 to 2 us after the settling
       instant, and the model and the counter's flow had no CPU time left
       inside 10,000 s
     - The settling mean was centred on 8 us and the gain fit took two
       tone periods after it.
     - The settling mean and the gain fit share the one tone period that
       ends 8 us after receive start, and both benches end at 8.8 us. The
       numerical floor is now read from 0.3 to 2 MHz, since a 2 us record
       has 0.5 MHz lines (section 5).
   * - Synthesis found no clock period in the flow's first run
     - The flow reads the period out of the SDC as text, and the SDC gave
       it as a Tcl variable.
     - The period is written as a number in flow/constraint.sdc.
   * - OpenSTA crashed while counting fanout violations of the routed
       counter
     - A fault in sta::max_fanout_violation_count of the installed
       OpenROAD.
     - The flow bench counts slew and capacitance violations only. Neither
       the Liberty nor the SDC sets a fanout limit.
   * - The sign-off read no figure from the counter's bench
     - A command bench's figures are printed without the bench's name,
       which the sign-off adds (logic.failures is printed as failures).
     - The logic, flow and model benches print bare names.
   * - Each shorted dummy transistor of the extracted core carried its
       net's whole junction area, multiplied again by M: 4,579 um2 on each
       stage-one tail drawn with 417.6 um2, 725 to 731 um2 on the diode
       loads' source nets drawn with 156.6 um2
     - Magic writes a transistor whose drain, gate and source are one net
       with the node's whole diffusion in ``as``.
     - layout/extract.py drops such transistors, as the LVS does, and fails
       when any net carries more junction area than Magic's .ext records
       draw on it. The tails now carry 374.1 um2. The settling figure moved
       from 0.70 to 3.8 mV at tt with the tails' capacitance gone (section 11).
   * - Two extractions of the same GDS moved the conversion bench's
       settling by 0.09 mV and its gain drop by 0.005 dB
     - Magic writes the wiring capacitors in a different order on each
       run, and the 900 MHz transients follow the matrix order.
     - The extraction merges parallel capacitors (392 to 169 lines) and
       writes them sorted by node pair; two extractions are byte-identical.
   * - With the behavioural SPEEDUP hold removed, the channel's operating
       point had S1 and S2 open
     - d_cosim writes no output at the operating point, and its bridge
       sits low even with out_undef at VDD.
     - SPEEDUP comes from the kit's sky130_fd_sc_hd__or2b_2 with B_N on
       RST_N, which holds it high while reset is asserted, as the counter
       flop's asynchronous set does, and passes the counter's output with
       one gate delay once reset is released.
   * - The first transient with a transistor cell on the counter's bridge
       stopped at 0.627 us with "Timestep too small"
     - With the counter's 1 ns output delay and the input bridge's 1 ns,
       every output edge fell exactly 80 steps of 25 ps after the clock's
       threshold crossing, within 1e-22 s of the bridge's breakpoint.
     - The counter's d_cosim delay is 1.0125 ns, half a step off the grid.
   * - The power bench with every LO phase low through the power-up read
       145 us of power-up time and gave no power figure
     - With its switches open each IF node charges only through its 11 Mohm
       bias element (213 us with 19.4 pF).
     - The bench runs the four phases at 90 MHz for 10 us after the supply
       ramp, which ties the IF nodes to RF's divider, then idles the LO
       until the 900 MHz LO starts for the supply power. Running the slow
       LO through the whole power-up cost 450 CPU s.
   * - Stage two's loops fell to 47.6 degrees at ff_hot (a2_cm_closed under
       the carrier) after the gain was re-centred
     - R6/R5 of 18.26/6.74 kohm raise the feedback factor from 0.2 to
       0.27, and the 25 % LO's 170 mV of carrier DC moves the input pair's
       operating point.
     - The op-amp's Miller capacitor went from 1.85 to 2.6 pF and its
       nulling resistor from 4 to 8 kohm: 63.1 degrees at ff_hot in a
       scratch run (1.85 pF with 8 kohm was not tried; 2.6 pF with 4 kohm
       gave 60.3, 3.5 pF with 4 kohm 63.0).
   * - The first carrier record read 92 mV of settling on the Q path at
       -2 dBm and Q's worst phase, and a 5.7 dB drop on the I path at 0 dBm
     - The carrier's phase was set with the sine source's phase argument.
       The source holds its starting value, -A sin 90 degrees, through the
       operating point, so the coupling capacitor charged to it and the pin
       sat A above its divider's DC for the whole run, beyond the input
       pairs' range.
     - The phase is applied as a later start of the carrier (a quarter LO
       period for -90 degrees), so the source starts from zero.
   * - The LO phases' offsets were read wrongly in the first four-phase
       deck
     - ngspice's numparam substitutes a parameter expression inside a B
       source without parentheses, so ``x - {a - b}`` became ``x - a - b``.
     - Every offset in benches/lo.inc is bracketed.
   * - Noise 11.95 and 11.28 nV/rtHz under the carrier at ff, 85 C,
       1.62 V and at fs, 27 C, 1.8 V, against 10.18 and 8.67 without it
     - The 25 % LO raised the carrier's IF DC to 170 mV, so A1N's input
       pair kept only 0.14 to 0.16 V from source to drain, and the
       op-amp's own noise doubled there.
     - R3 and R4 0.78 kohm; stage two's op-amp with 2.2 kohm
       degeneration, a mirror twice as wide and a shorter M6 (section
       12.1).
   * - Stage two's common-mode loop under the carrier fell to 62.9 degrees
       at ss_cold
     - The first headroom repair of stage two's op-amp doubled M6 to
       32/2 um, which doubled the gate capacitance on D2.
     - M6 16/1 um, which lowers D2 as far with a quarter of the gate area
       (81.4 degrees).
   * - The model bench failed at ff_hot: its stage runs found the
       operating point only by the fallback transient, and then their
       switch-opening transient had not finished after 10 minutes
     - With opamp_ln's M5 doubled, Newton's method failed from every
       gmin and source step at ff_hot. With the repaired op-amps, with M5
       doubled or not, the trapezoidal rule's step control crawled at the
       quiescent point after S1 and S2 opened (27,064 steps accepted and
       8,983 rejected in 300 ns, down to 4 ps, while no node moved by more
       than 0.3 mV). With the landed stage one or the landed stage-two
       op-amp the same 120 ns took 261 steps, and Gear's rule or trtol = 1
       took 266 and 273.
     - M5 stays at four fingers, where source stepping finds the operating
       point as on the landed design. The switch-opening transient is
       integrated with Gear's rule, which reads the same offset at tt and
       ss_cold (0.00083 against 0.00082 mV, 0.00053 against 0.00054 mV).
   * - The first sign-off run of the repaired receiver refused every
       conversion row
     - The deck's new operating-point prints named stage one's op-amp
       nodes as the schematic does (xa1p.tail), while the bench simulates
       the extraction (xa1p_tail), and signoff refuses a run whose log
       holds a failed measurement.
     - The prints use the extraction's names; the second run passed.
   * - SPEEDUP held high until the next RX_EN after a reset release that
       cleared start_q an edge before the other flops (forced in Icarus)
     - Only start_q loaded the window that reset leaves open.
     - The counter also loads whenever SPEEDUP is high with nothing left
       to count (section 12.3).
   * - The filter bench's operating point collapsed to about 0 V
     - The ideal source sat on the bias block's VCM line, whose divider has
       34 kohm of source resistance.
     - The source stands on an ideal buffer of VCM. The filter's input
       network as a load (``bessel_load``) returns to such a buffer too.
   * - The filter op-amps' outputs sat 20 mV under VCM
     - The common-mode amplifier's reference half drained to VSS, so it ran
       1 uA above the sense half.
     - A diode on the reference half like the one on the sense half.
   * - The filter's common-mode loops had 42 to 53 degrees
     - Long first-stage loads put a pole near 8 MHz in the loop.
     - Loads of l = 0.5 um and 7 kohm of degeneration in the common-mode
       pair (at least 62.4 degrees at the three corners and 58.7 degrees
       at the seven crossings run, section 13.4).
   * - The filter's noise reached 62.3 nV/rtHz at ff_hot
     - The short loads' flicker noise.
     - The input pair widened to 30 um fingers (55.6 nV/rtHz).
   * - The filter sized from the Bessel table gave 4.9 % of group-delay
       error
     - The op-amps' lag moved f0 by -19 % and Q by +18 %, and fitting each
       section to its own f0 and Q left 4.8 %.
     - Capacitors and damping resistors chosen by a search on the whole
       filter's delay error with the cut-off held (0.49 % at tt,
       section 13.1).
   * - The cut-off read 3.66 MHz at ff_hot
     - With fixed tails the op-amps' bandwidth did not follow the RC, and
       the spread (1.586) passed the window (1.565). A resistor feeding only
       the main tail fixed the spread but moved the outputs' common mode
       by 98 mV.
     - Half of both tails from a line that follows VDD and the poly
       resistors (spread 1.537).
   * - The filter rejected 21.3 dB at 10 MHz at ff_hot
     - The output op-amp's impedance lets the damping capacitor feed
       biquad B's input through.
     - A 3 kohm and 2.7 pF output pole, included in the predistortion
       (23.5 dB).
   * - Stage two alone reached -41 dBc of HD3 with a -30 dBm tag at ff_hot
     - The 35 uA pull-up also sources the servo's 9 uA into R6 under the
       carrier, and the filter's 10 kohm input takes up to 25 uA more.
     - 70 uA pull-up and two M6 fingers (HD3 -67 dBc or lower at the three
       corners, section 13.2).
   * - The power bench's power-up stayed past 130 us at fs_tt with the
       faster common-mode reference
     - The bench's 10 us of slow LO left the IF nodes 7 mV short while the
       RF pin's divider and 82 pF settled, and they crept through the
       11 Mohm bias elements.
     - The slow LO runs at 9 MHz until 40 us (power-up 40.2 us at tt).
   * - The stability bench took 3.6 times its CPU with the filter (535 s
       at tt)
     - Every ac sweep redoes the operating point, and ngspice's gmin
       stepping took 4,587 iterations for it.
     - Gmin stepping is skipped: source stepping takes about 770, and
       where it fails the bench's transient fallback finds the point
       (130 s at tt, the same margins within 0.002 degrees).
   * - The stability bench's copy of the filter's output pole had no
       bottom-plate capacitors
     - The pole was written out twice, in the filter cell and in the
       bench, and the bench's copy left out the 8 fF on each output.
     - The pole is the subcircuit bessel_output, which both use; the
       margin at tt moved from 62.73 to 62.70 degrees.
   * - The first stability run with the filter read VCM at 0.56 V, and
       its operating-point check refused the run
     - Not established. The run used an intermediate copy of the filter's
       cells, and the Q path's input-network stand-in returned its
       resistors to the VCM line itself.
     - The stand-in's resistors return to an ideal buffer of VCM, and the
       bench takes the filter's merged cells; the next run read 0.450 V.
   * - The filter misses its cut-off, rejection and group delay at six of
       the eight crossed corners, and the path's flatness at two
     - Temperature crossed against the passives moves the untrimmed cut-off
       by 2.0 times, beyond the row's window of 1.565, and the op-amps'
       bias line lowers their bandwidth at 1.62 V and 85 C.
     - Open (section 13.4): the cut-off needs a trim, and the bias line
       one that does not follow VDD.

2. Simulation time
==================

The receiver's whole ``.ci/run`` and its budget are in section 11.4. The
table below is the signed-off single channel's, kept for comparison.

The 900 MHz transients set the CI time. The table gives the CPU time of
each run on the machine that runs CI (8 cores). The conversion, settle and
model figures come from single runs at tt on the final benches, timed with
``/usr/bin/time`` while three of them ran side by side, the short benches
from single runs at tt on the schematic core.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - run
     - CPU time
     - note
   * - conversion at tt, two channels, 8.8 us, 25 ps step limit,
       extracted core
     - 702 s
     - 1.3 CPU minutes per simulated microsecond of the two-channel bench;
       the same bench at 10.9 us had taken 1401 to 1409 s
   * - the conversion bench at 12.8 us, extracted core against schematic
       core
     - 1582 s against 1422 s
     - 1.11 times, under the 1.3 allowed (both at tt, run side by side,
       before the bench was shortened)
   * - one settle sample at tt, 8.8 us, 25 ps step limit
     - 346 s
     - 16 samples in each sign-off run
   * - model at tt: block runs and the 2.55 us transistor reference
     - 94 s
     - the reference takes 60 s of it
   * - counter flow, sky130hd, 2 threads
     - 114 s
     - Verilog to routed GDS, layout checks and timing at two corners
   * - counter bench and reset test
     - 0.6 s
     - Icarus
   * - ac, noise, stability, power at tt
     - 14, 17, 76 and 70 s
     - stability runs every loop at two operating points
   * - ``.ci/run`` on a clean clone of the final commit, empty HOME, lock
       beside it
     - 6223 s (17 min 33 s wall)
     - unit tests, layout, extraction and both sign-off runs, alone on the
       machine; verdicts SIGNOFF PASS (isar) and SIGNOFF PASS (stage1). Two
       runs of earlier commits with the same figures took 7105 s (19 min
       45 s wall) and 6626 s (18 min 13 s wall).

On a 2-core machine the same CPU time takes 52 to 60 minutes, inside CI's
120, and the runs are 29 to 38 % under the 10,000 CPU seconds allowed. The single
runs above add up to more than that (16 settle samples and three
conversion runs alone would take about 7,600 s), so they overstate the
sign-off run's own times, and only the whole run's figure is used for the
budget. The settle samples are the largest share. The run before the
settle bench moved from a 50 ps to a 25 ps step limit took 4318 s (11 min
45 s wall).

3. Loop measurement
===================

Every loop is opened at the pins that the blocks bring out, with a voltage
and a current injection (the double-injection method), and both halves of a
pair are driven together in common or differential mode. The margin at each
unity-gain crossing is the angle between T and -1. Every loop runs at the
quiescent point and at the carrier's operating point (names ending in
``_carrier``). Two loops turn once counter-clockwise around -1 at both
points (printed as ``turns_sc_cm_open`` and ``turns_sv_dm_closed``). Their opened circuits are unstable on their own:
with the common-mode feedback cut and S2 open, the servo's common mode has a
right-half-plane pole, and with the servo's C2 return cut and S2 closed, the
open servo sits inside the DC-cancellation loop. A single counter-clockwise
turn is then the stable case. The closed loops settle without ringing in the
conversion and settle transients at every corner. The common-mode halves of
the DC-cancellation and servo loops never reach a loop gain of one (about
-16 dB at most in the sign-off run of section 2) and print their peak gain
instead of a margin.

4. Settling budget with distributed R1
======================================

R1 and R2 are simulated as series sections of res_high_po, each with its
own body capacitance at its ends, so the charging of the poly body is part
of every transient. The kit gives each res_high_po section of 0.35 um by
1004 um about 139 fF of body capacitance (area and sidewall), 1.67 pF for
the 12 Mohm of one R1, which puts R1's slowest internal mode near 2.6 us at
ss_cold, inside the 5 us window. The drawn R1 is 48 strips of 250 um for
each side, simulated twelve strips to a section (four sections a side) in
the receiver, where the signed-off channel took four to a section; the cut
moved no settling figure by more than 0.003 mV at tt (section 11.4). The
settling row covers the carrier step's residue, the body's charging, the
switch charge, the SU coupling of the drawn core and the offsets together;
its figures are in the datasheet, section 4.

5. Numerical floor of the transients
====================================

Devices make no noise in a transient, so whatever the conversion bench
finds near the tone (0.3 to 2 MHz) after a fit of offset, slope, curvature
and the tone is numerical. The bench prints that floor as floor_carrier_db
and floor_clear_db, in dB under the tone. The gain fit and the settling
mean use the one tone period that ends 8 us after receive start, so a run's
spectrum has lines 0.5 MHz apart and the floor is read up to 2 MHz.

Two conversion runs that differ only in the bench clock's edges (200 ps and
150 ps) were compared on the extracted core at tt and ff_hot, both scratch
runs of the benches as committed, 2026-12-20. The table gives both.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - gain a (dB)
     - gain b (dB)
     - drop a (dB)
     - drop b (dB)
     - floor a, carrier (dB)
     - floor b, carrier (dB)
   * - tt
     - 28.825
     - 28.825
     - 0.0019
     - 0.0019
     - 75.7
     - 75.6
   * - ff_hot
     - 28.718
     - 28.718
     - 0.0016
     - 0.0013
     - 78.7
     - 78.9

The two runs agree within 0.0003 dB on both figures, against the 0.1 dB
asked, and their settling figures within 0.005 mV (0.602 and 0.606 mV at
tt, 0.620 and 0.623 mV at ff_hot). The tone-free channel's floor lies 92 to
98 dB under the tone. With a 50 ps step limit the same comparison had given
0.12 dB apart at ff_hot.

The settle bench runs at the same 25 ps limit. Its 16 mismatch samples were
run twice in the same way (scratch runs, 200 ps and 150 ps clock edges):
every sample agrees within 0.006 mV, the worst reads 3.047 and 3.043 mV
(sample 10), and the output keeps 0.07 to 0.08 mV rms of numerical noise
between 3 and 5.5 us. At 50 ps the same samples had kept 1 to 2.5 mV rms,
and the settle bench at ff_hot 15 mV rms with 5.4 mV of settling against
0.91 mV at 25 ps.

The model's transistor reference (a 2.55 us run of the channel without the
carrier) was run at 25 ps and at 20 ps: 28.822 and 28.823 dB at tt, 28.716
and 28.716 dB at ff_hot. At 50 ps it read 0.03 to 0.17 dB low, depending on
the fit window, with its floor 37 dB under the tone.

6. Operating point in the reset state
=====================================

Every transient bench that holds the counter starts from the operating
point with SPEEDUP asserted, as reset gives it, so S1 and S2 are closed and
every high-impedance node has a DC path. The reset state comes from the
kit's sky130_fd_sc_hd__or2b_2 between the counter's bridge and the
receiver, with B_N on RST_N, since the co-simulated counter writes no
output at the operating point. The kit's standard-cell netlist gives its
transistors no junction areas, so the cell's own edges are a little fast;
SPEEDUP's load is the switch driver's input alone. None of the logs of the receiver's sign-off run
(section 2) contains "Transient op", which ngspice prints when it falls
back to a transient for the operating point.

7. Crossed corners
==================

``make crossed`` runs ac, noise, stability and power at eight crossings
that the locked corners do not cover, and settle (without mismatch) at the
two crossings where the N-side input pairs have the least source-drain
voltage under the carrier. The table comes from the run of ``make crossed``
on the extracted core of the final commit, 2026-12-20, with the settle
bench at its 25 ps step limit. Noise is given
at the quiescent point and under the carrier, and the A1N column is the
smaller source-drain voltage of A1N's input pair under the carrier.

.. list-table::
   :header-rows: 1
   :widths: 22 10 16 10 10 10 10 12

   * - crossing
     - flatness (dB)
     - noise (nV/rtHz)
     - A1N (mV)
     - margin (deg)
     - power (mW)
     - power-up (us)
     - settling (mV)
   * - ss, -40 C, 1.98 V, passives high
     - 0.50
     - 6.74 / 6.72
     - 483
     - 78.5
     - 2.30
     - 91.8
     -
   * - ss, 85 C, 1.62 V, passives high
     - 0.73
     - 9.63 / 9.53
     - 242
     - 70.4
     - 1.87
     - 97.4
     -
   * - ff, -40 C, 1.62 V, passives low
     - 0.33
     - 7.22 / 7.18
     - 312
     - 64.7
     - 1.87
     - 57.5
     -
   * - ff, 85 C, 1.62 V, passives low
     - 0.42
     - 10.18 / 10.16
     - 203
     - 55.9
     - 1.89
     - 65.5
     - 0.91
   * - ss, -40 C, 1.62 V, passives low
     - 0.33
     - 7.12 / 7.11
     - 415
     - 61.6
     - 1.86
     - 53.3
     -
   * - ff, 85 C, 1.98 V, passives high
     - 0.72
     - 9.64 / 9.53
     - 264
     - 72.7
     - 2.33
     - 108.4
     -
   * - sf, 27 C, 1.8 V
     - 0.50
     - 8.42 / 8.40
     - 486
     - 69.1
     - 2.09
     - 76.0
     -
   * - fs, 27 C, 1.8 V
     - 0.50
     - 8.66 / 8.73
     - 186
     - 65.7
     - 2.11
     - 82.0
     - 1.13

Every crossing meets every row. The first run of the crossings, on the
schematic core before the NMOS loads became lvt, missed three of them
(section 1): 58.0 and 74.5 nV/rtHz under the carrier and 57.5 and 67.3 mV
of settling at ff, 85 C, 1.62 V and at fs, and 54.3 degrees at ff, 85 C,
1.62 V. The smallest margin, 55.9 degrees, is stage two's common-mode loop
under the carrier at ff, 85 C, 1.62 V.

The receiver's record of the same target, after the input pairs' repair of
section 12.1, is in section 6 of the datasheet.

8. Open observations
====================

* Power-up takes 76 us at tt and up to 108 us at the crossings (power
  bench, time until VCM and the output common mode are within 1 mV of
  their final values). VCM alone settles in 3.8 us. The rest is stage
  two's common-mode reference filter (2 x 2 Mohm and 10 pF), whose lag
  reaches the output common mode four times over. The counter's reset
  window is far shorter, so a receive phase that starts within about
  80 us of power-up sees an output common mode that is still moving.
* opamp_ln's 10 pF Miller capacitor keeps a full met4 plate, so its
  extraction carries 4 % more capacitance than the device (section 1).
* A tone on while the switches open is held as DC comparable to its own
  amplitude and fails the settling row, so the benches start the tone
  where the window ends.

9. Carrier tolerance
====================

``make carrier`` steps the carrier above the specification's -5 dBm, in the
level convention of the README (peak volts at the pin into 50 ohm). On the
receiver it runs -2, 0 and +1 dBm at I's worst phase, 45 degrees and Q's
worst phase at every corner; its table is in section 6 of the datasheet
(2026-12-20). Every figure is met at -2 dBm at every corner, which is the
3 dB of margin that design review R45 asks for. Above that the path that
takes the carrier's DC stops settling before the 8 us instant (116 mV at
0 dBm and ss_cold, 334 mV at +1 dBm and ss_cold), as its input pairs leave
their common-mode range. Stage one's and stage two's pairs were not given
more input range, so the +1 dBm and the ss_cold 0 dBm cases stay recorded
as failures above the specification's level.

On the signed-off single channel with its 50 % LO the same target ran at
tt and ss_cold: up to 0 dBm the gain drop stayed under 0.8 dB, and at
+1 dBm and ss_cold it was 1.43 dB, with the settling under 2 mV at every
level.

10. Model
=========

The model and the way it takes its parameters are described in section 5
of the datasheet. The points below record what was checked and what the
model leaves out.

* Its gain at 500 kHz agrees with the transistor reference within 0.016 to
  0.027 dB at the three corners of the sign-off run of section 2. The
  reference's own numerical spread is about 0.001 dB (section 5).
* The IF nodes hold the average of RF over each switch's on-time only when
  the hold capacitor's time constant is long against that time. Here it is
  about 1.5 ns with the source and switch against an on-time of about
  0.25 ns with the 25 % LO. The duty read from the conversion factor (0.17
  to 0.18 for the receiver) carries the rest of that effect into the folded
  noise.
* The stages' carrier point puts Gmix x 178 mV / 2 on each IF node (169 mV
  at tt with the 25 % LO). The noise and stability benches take the
  carrier's DC from a mixer transient of their own (166 to 171 mV at tt).
* The gain change under the carrier covers the carrier's DC at the stages
  only, not the carrier's modulation of the switches. It reads at most
  0.07 dB at +1 dBm, where the conversion bench reads 1.43 dB at ss_cold
  (datasheet, section 6).
* Sensitivity assumes the worst carrier phase for the reciprocal mixing, the
  published synthesizer's phase noise and a 2 ns leakage delay. The residual
  phase noise (14.4 nV/rtHz at 200 kHz at -5 dBm) is more than twice the
  channel's own noise, so the sensitivity follows the carrier's level
  (datasheet, section 5, from ``make sensitivity`` on 2026-12-20). The
  leakage delay scales that term in proportion.
* The output offset of the 16 mismatch samples at tt (``make offsets``)
  read 0.07 to 3.02 mV on the signed-off channel and 0.01 to 3.67 mV
  (sigma 0.95 mV) on the receiver's I path (2026-12-20), against the 6 mV
  (3 sigma) that the settling budget allows the servo. Without mismatch it
  reads under 2 uV.

11. The quadrature receiver
===========================

11.1 Repairs of the signed-off channel
--------------------------------------

The repairs of the review of the signed-off channel (design review, R21 to
R34) were made on the channel before the Q path joined it. The table gives
each figure that moved, before (the clean CI run of commit 439bec0 on this
machine, 2026-12-20) and after the repair, from scratch runs of the
repaired benches at the named corner, one repair on top of the other.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - figure
     - corner
     - before
     - after
     - repair
   * - junction area on each stage-one tail
     - layout
     - 4,579 um2
     - 374.1 um2
     - R34 (417.6 um2 drawn)
   * - stage1_loop pm_min_deg
     - tt
     - 73.08
     - 73.15
     - R34
   * - stability pm_min_deg
     - tt
     - 69.01
     - 67.05
     - R21, the N half of a2_cm_closed_carrier
   * - carrier DC on IFP and IFN (was 113 mV)
     - tt, ss_cold, ff_hot
     - 113 mV
     - 126.6/122.8, 131.3/126.0, 123.8/121.0 mV
     - R22, the 50 % LO's mixer
   * - stability pm_min_deg
     - tt, ss_cold, ff_hot
     - 69.01, 77.59, 58.81
     - 66.77, 74.53, 58.45
     - R21 and R22
   * - conversion settle_mv, the CI run's waveforms read again
     - tt, ss_cold, ff_hot
     - 0.602, 0.343, 0.621 (mean)
     - 0.894, 0.404, 0.972 (at the instant)
     - R23
   * - conversion settle_mv, receive from idle
     - tt, ff_hot, ss_cold
     - 0.89, 0.97, 0.40
     - 5.20, 4.81, 2.66
     - R30 on R34 and R23
   * - settle settle_mv, no mismatch, receive from idle
     - tt, ff_hot
     - not run in CI
     - 5.88, 7.98
     - R30
   * - ac flatness_db
     - tt, ss_cold, ff_hot
     - 0.501, 0.527, 0.434
     - 0.495, 0.520, 0.429
     - R34
   * - power power_mw, power_up_us
     - tt
     - 2.097, 76.4
     - 2.097, 76.1
     - R30, with a running LO in the power-up

Dropping the dummies removes several picofarads from each tail and each
diode load's source node, and starting the receive phase from idle lets
the carrier's step arrive with S1 and S2 open for two clock periods. The
settling figure rose from under 1 mV to 2.7 to 8 mV with the two together.
Two runs at tt that differ only in the step limit (25 and 20 ps) read 5.88
and 5.31 mV on the settle bench, so that figure was known to about 0.6 mV.
It fell again once the Q path, the 25 % LO, the re-centred gain, the
merged extraction and the earlier receive start were in place (section
11.3).

11.2 Gain re-centred on stage two
---------------------------------

The 25 % LO converts 5.5 to 5.6 dB (model, mixer_gain_db) where the 50 %
LO converted 2.9 to 3.2 dB, so the chain rose by about 2.5 dB. Stage two's
R6/R5 went from 20/5 to 18.26/6.74 kohm (gain 3.71, R5 + R6 kept at
25 kohm), which puts the receiver at 28.9 dB at every corner. Stage one's
ratio was the alternative. It would leave the servo's swing as it was but
raise the noise row at ff_hot from 10.1 to about 11.2 nV/rtHz against 12,
and it would mean redrawing and re-extracting the signed-off core. Stage
two's lower gain raises the servo's output swing by G2/(G2 - 1), from 1.25
to 1.37 times the differential DC: under the -5 dBm carrier YP and YN sit
at 0.632 and 0.163 V at ss_cold (VCM 0.405 V), 27 mV lower for YN than with
a gain of 5 (scratch conversion runs). It also raised stage two's feedback
factor from 0.2 to 0.27, which cost the phase margin of section 1 and was
paid back in the op-amp's compensation.

11.3 Numerical checks of the receiver's transients
--------------------------------------------------

The receiver's transient figures were checked as R19 asks, with two runs
that differ only numerically: the bench clock's edges at 200 and 150 ps,
at tt, on the final benches (scratch runs, 2026-12-20). The table gives
both.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - figure
     - 200 ps edges
     - 150 ps edges
   * - conversion gain_db (I, loaded)
     - 28.906
     - 28.906
   * - conversion gain_drop_db
     - 0.0035
     - 0.0023
   * - conversion settle_mv (I)
     - 0.299
     - 0.307
   * - conversion q_gain_db
     - 28.857
     - 28.856
   * - conversion q_settle_mv
     - 1.325
     - 1.250
   * - settle settle_mv, samples 1 and 2
     - 1.701, 0.713
     - 1.717, 0.696

The iq bench's figures at a 20 ps step limit agreed with those at 25 ps
within 0.002 dB and 0.002 degrees at tt (scratch runs before the stage-two
compensation changed). At 50 ps they did not agree (section 11.4), so the
iq bench keeps 25 ps.

11.4 CPU time
-------------

The budget is a ratio: the receiver's whole ``.ci/run`` may cost at most
1.10 times the signed-off channel's (commit 439bec0), both timed with
``time`` (user plus sys) on clean clones with an empty HOME on the same
machine, with nothing else running. On this machine (8 cores) the
signed-off channel's ``.ci/run`` (commit 439bec0) took 5976 s user and
206 s sys, 6182 CPU s in all (15 min 34 s wall), so the budget is 6800 CPU
s. The receiver's ``.ci/run`` on commit 33cc988 took 9438 s user and 256 s
sys, 9694 CPU s in all (26 min 0 s wall), 1.57 times the channel's. It
stays under 30 minutes on 8 cores, but it misses the budget by 2900 CPU s,
and on a 2-core machine it would take about 81 minutes. A second run on a
clean clone of commit a42b9f4, whose only change to the benches is a
stricter loop list in the stability measurement, gave every figure of both
configurations equal to the first run's, SIGNOFF PASS on both, and took
9833 s user and 252 s sys, 10085 CPU s (26 min 36 s wall), 1.63 times the
channel's. The run's own
times, read from its run folders (wall time of each run with eight side by
side), were about 4800 s for the 16 settle samples, 2500 s for the three
conversion runs, 730 s for the three iq runs, 300 s for the stability
bench, 230 s for the model, 190 s for the power bench and 200 s for the
planted Q-path and stage-two faults.

The receiver adds a third path to the conversion bench, the iq bench and
its fault, the Q mixer and its hold capacitors to every settle sample, and
the four-phase LO's sources, and every lever that held its figures has been
taken. The levers left are a coarser step limit on the conversion and
settle benches, which needs two runs that differ only numerically to agree
on the gain drop and on every settle sample (at 50 ps the iq bench did not),
and a shorter iq run. The budget stays an open item in signoff/pending.

One 2 us run of the signed-off settle deck at tt spends 61 % of its CPU
time evaluating devices, 13 % factoring and 4 % solving the matrix, and
every one of its 80,215 time points is set by the 25 ps step limit, with
3.04 Newton iterations a point and no rejected step. The levers are
therefore the cost of a time point and the length of the run. The table
gives each lever tried, with the CPU time of paired 2 us settle runs made
side by side (first deck, then second, order swapped in the second pair)
and whether any figure moved (scratch runs at tt, 25 ps).

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - lever
     - CPU s, paired runs
     - figures
   * - IF bias elements 10 to 2 sections a side, stage two's common-mode
       reference 10 to 2, the servo's R2 12 to 4, R1 in the extraction 12
       to 4 sections
     - 73.6 to 68.3 and 60.7 to 53.2 (0.90)
     - settle_mv 0.7078 to 0.7049 mV on a full run; noise 8.521 to
       8.473 nV/rtHz, ac gain +0.009 dB, flatness -0.014 dB. The common-mode
       reference went back to five sections a side (section 1).
   * - shorted dummy transistors dropped (R34)
     - 70.5 to 66.6 and 60.7 to 57.0 (0.94)
     - changes the circuit: settle_mv 0.705 to 3.76 mV at tt
   * - dummy resistor strips dropped, parallel capacitors merged
     - 62.3 to 60.4 and 52.3 to 49.9 (0.96)
     - none moved (0.704874 mV with and without)
   * - receive at 0.5 us instead of 0.75 us, reset released at 0.26 us
     - 2.8 % fewer time points
     - none moved at 0.5 us with the reset at 0.51 us (settle_mv 0.7049 mV)
   * - ``.option bypass=1``
     - about -15 % of device evaluation
     - rejected: settle_mv 0.705 to 0.093 mV
   * - reltol 2e-3, abstol 1e-10, gear, trtol, interp, no d_cosim
     - under 4 % fewer iterations, or none
     - not pursued
   * - iq bench at a 50 ps step limit
     - about half the run
     - rejected: imbalance 0.14 dB and phase error 0.76 to 1.32 degrees
       against 0.0002 dB and 0.01 to 0.015 degrees at 25 ps (tt and ff_hot)

The receiver's benches were timed once each at tt before the others moved
(``/usr/bin/time`` around ``signoff sim``, user plus sys, with other runs
sharing the machine): the conversion bench with the receiver and the clear
I path 1151 s (8.8 us, before the levers above), the iq bench 274 s
(3.55 us). On the final benches, with three to eight runs side by side, a
conversion run took 751 to 787 s of wall time, an iq run 156 to 204 s, a
settle sample 259 to 260 s and the power bench 136 s.

12. Repairs of the review of the receiver
=========================================

12.1 Input pairs' headroom under the carrier
--------------------------------------------

With the 25 % LO the carrier puts 166 to 172 mV of DC on each IF node
(noise bench, every corner), against about 125 mV with the 50 % LO for
which the op-amps were sized. Stage one passes that DC at unity, so the
N-side op-amps of both stages sit with their inputs at VCM - 170 mV, which
is 0.235 V at 1.62 V. The input pair's drain sits at the mirror's
gate-source voltage plus the degeneration's drop, and its source at the
input plus the lvt pair's source-gate voltage. The window is narrowest
where the PMOS is fast and the NMOS slow (the kit's fs corner, 27 C) and at
ff, 85 C, 1.62 V. There A1N's pair kept 0.14 and 0.16 V, the op-amp's
input noise at 200 kHz doubled (block testbench: opamp_ln as a follower
with its input at VCM - 170 mV, 8.38 and 7.43 nV/rtHz against 4.18 at the
quiescent point at tt), and the channel's noise row read 11.28 and 11.95
nV/rtHz under the carrier (design review R54).

The repair moves only the drains. The upper end of the pairs' range is set
by the tail device and the pair's source-gate voltage, which the repair
leaves as they were: at 1.62 V, ss, -40 C with IFP at VCM + 170 mV the
tail keeps 257 mV from source to drain against its saturation voltage of
104 mV, and 201 mV at VCM + 240 mV, the carrier margin's point at -2 dBm
(block testbench). The carrier's DC cannot be met by moving VCM instead,
because at ss_cold the P side's 70 mV of margin at -5 dBm is already the
whole of the carrier margin at -2 dBm.

The block testbench gave each lever's effect on A1N's pair at fs, 27 C,
1.8 V with its input at VCM - 170 mV. The table lists them, with the
op-amp's input noise at ff_hot at the quiescent point.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - opamp_ln
     - d1 side (mV)
     - x side (mV)
     - noise at ff_hot (nV/rtHz)
   * - as landed: R3 = R4 = 1.3 kohm, M5 4 fingers
     - 140
     - 234
     - 4.92
   * - mirror length 1 to 0.5 um
     - 138
     - 234
     - 4.92
   * - mirror 1.5 times wider
     - 157
     - 234
     - 4.92
   * - R3 and R4 0.9 kohm
     - 193
     - 234
     - 5.08
   * - R3 and R4 0.78 kohm (l = 2.22 um)
     - 227
     - 234
     - 5.23
   * - R3 and R4 0.78 kohm, M5 8 fingers
     - 225
     - 273
     - 5.23
   * - the same with 10 % more tail current
     - 213
     - 278
     - 5.02

The degeneration is the only lever that moves the drain by 0.1 V. At
0.78 kohm (a 0.11 V drop) it still cuts the mirror's noise current by about
three, and it leaves both halves of the pair with the same headroom, since
x (set by M5) already sat 70 to 95 mV below d1. opamp_ln now has R3 = R4 =
0.78 kohm. The core was redrawn by layout/stage1.py and re-extracted, and
its DRC and LVS pass (signoff/stage1.toml). An eight-finger M5 was carried
for a while, for 40 mV more on the x side, and dropped, because with it
the model's stage runs found no operating point by Newton's method at
ff_hot (section 1).

Stage two's op-amp had the same fault, less visibly: with stage one
repaired, A2N's pair kept 0.135 V at both crossings, and the carrier still
raised the noise at ff, 85 C, 1.62 V from 10.59 to 10.88 nV/rtHz. Its
degeneration went from 3.4 to 2.2 kohm with a mirror twice as wide, and its
output device M6 from 16/2 um to 16/1 um, so that D2 sits below D1. A first
try with M6 at 32/2 um met the headroom but took stage two's common-mode
loop under the carrier at ss_cold from 81 to 62.9 degrees, because its gate
capacitance doubled on D2.

The table gives the noise bench on the receiver with the extracted core at
the two crossings and the locked ff_hot corner, quiescent and under the
carrier, with the smaller source-drain voltage of A1N's and A2N's pairs
under the carrier (scratch ``signoff sim`` runs, 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 12 12

   * - design, corner
     - noise quiet (nV/rtHz)
     - noise carrier (nV/rtHz)
     - A1N (mV)
     - A2N (mV)
   * - landed, ff, 85 C, 1.62 V
     - 10.18
     - 11.95
     - 160
     - not printed
   * - landed, fs, 27 C, 1.8 V
     - 8.67
     - 11.28
     - 140
     - not printed
   * - landed, ff_hot
     - 10.07
     - 9.96
     - 284
     - not printed
   * - stage one repaired (eight-finger M5), ff, 85 C, 1.62 V
     - 10.59
     - 10.88
     - 235
     - 135
   * - stage one repaired (eight-finger M5), fs, 27 C, 1.8 V
     - 8.99
     - 8.99
     - 227
     - 135
   * - stage one repaired (eight-finger M5), ff_hot
     - 10.44
     - 10.39
     - 361
     - not printed
   * - both repaired, ff, 85 C, 1.62 V
     - 10.68
     - 10.65
     - 226
     - 223
   * - both repaired, fs, 27 C, 1.8 V
     - 9.06
     - 8.96
     - 228
     - 224
   * - both repaired, ff_hot
     - 10.52
     - 10.48
     - 355
     - 345

The repair costs the noise row 0.45 nV/rtHz at ff_hot (10.07 to 10.52
against 12) and brings every crossing under the carrier within 11 nV/rtHz
(``make crossed`` on commit d2035cc, datasheet section 6, worst 10.68
nV/rtHz at ff, 85 C, 1.62 V, quiescent, and 10.65 under the carrier). The carrier now moves the noise by under 1 % where it moved it
by 17 to 30 %. The smallest phase margin at the locked corners went from
63.0 to 64.9 degrees (stage one's common-mode loop at ff_hot); stage two's
loops keep at least 81 degrees.

12.2 One conversion run for both paths
--------------------------------------

The conversion bench no longer carries a separate clear I path. It holds
the receiver alone under the carrier at phase 0, where both paths settle
worst (design review R47). The tag tone (-40 dBm) runs from 0.5 us, after
the reset's window, for 2026 whole periods of its 900.5 MHz carrier, and
an equal and opposite source in series ends it 0.14 ns before receive
start at 2.75 us. Each path's clear gain is fitted over the tone period
that ends where the burst ends. The carrier arrives at receive start, the
tone returns at the end of the speed-up window as before, and the run ends
at 10.8 us. gain_drop_db is the I path's loaded gain against its own clear
gain, and the Q path's clear gain and drop are printed beside it.

The tone's onset steps the I path's output, which a fit that starts too
soon reads as gain: fits that start 0.15 and 0.2 us after the onset read
0.018 and 0.004 dB high at tt (0.025 and 0.005 dB at ss_cold). The
measurement therefore refuses a clear window that starts less than 0.2 us
after the burst, and the deck leaves 0.25 us. The burst's end leaves about
74 mV on I and -48 mV on Q at receive start, which the speed-up window
clears with the carrier's step.

The table gives the landed bench (the timing run of ``.ci/run`` on a
clean clone of commit 7ce892b on this machine, 2026-12-21) against the new
one on the same circuit (scratch ``signoff sim`` runs, 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - figure
     - tt landed
     - tt new
     - ss_cold landed
     - ss_cold new
     - ff_hot landed
     - ff_hot new
   * - gain_db
     - 28.9059
     - 28.9060
     - 28.9323
     - 28.9322
     - 28.9214
     - 28.9211
   * - gain_clear_db
     - 28.9025
     - 28.8859
     - 28.9279
     - 28.9134
     - 28.9176
     - 28.9041
   * - gain_drop_db
     - 0.0035
     - 0.0201
     - 0.0044
     - 0.0187
     - 0.0038
     - 0.0170
   * - settle_mv
     - 0.300
     - 0.286
     - 0.088
     - 0.073
     - 0.513
     - 0.405
   * - q_gain_db
     - 28.8572
     - 28.8570
     - 28.8440
     - 28.8441
     - 28.8893
     - 28.8893
   * - q_gain_clear_db
     - not printed
     - 28.8821
     - not printed
     - 28.9087
     - not printed
     - 28.8990
   * - q_gain_drop_db
     - not printed
     - 0.0251
     - not printed
     - 0.0646
     - not printed
     - 0.0097
   * - q_settle_mv
     - 1.324
     - 1.316
     - 0.950
     - 0.947
     - 1.608
     - 1.603

No figure moved by more than 0.05 dB or 1 mV. The clear gain fell by 0.014
to 0.017 dB, so the drop rose by as much, because the landed clear path
was a lone I channel with no Q mixer on its pin. The new clear gain is the
receiver's own I path, and it agrees with the iq bench's I gain (28.8858,
28.9125 and 28.9037 dB) within 0.001 dB. The Q path's drop of 0.065 dB at
ss_cold is a real loss under the carrier. Two runs at tt that differ only
in the bench clock's edges (200 and 150 ps) agree within 0.0004 dB on
both drops, 0.0002 dB on every gain, 0.007 mV on the I path's settling and
0.07 mV on the Q path's.

On the repaired receiver the sign-off run of commit 7d39690 reads, at tt,
ss_cold and ff_hot: I gain 28.887, 28.920 and 28.893 dB, drop 0.0018,
0.0104 and 0.0158 dB, settling 0.28, 0.07 and 0.44 mV; Q gain 28.856,
28.840 and 28.895 dB, Q drop 0.025, 0.065 and 0.010 dB, Q settling 1.33,
0.95 and 1.62 mV.

The new run at tt took 972.6 CPU s (944.9 s user and 27.7 s sys, 16 min 43 s
wall) and the landed deck 1312.3 CPU s (22 min 8 s wall), each timed once
with ``/usr/bin/time`` around ``signoff sim`` with up to three other
simulations sharing the machine, so the new run costs 0.74 times the
landed one. Counting paths and simulated time predicts 0.84.

12.3 The counter's partial reset release
----------------------------------------

Reset leaves the counter with SPEEDUP high and nothing left to count, and
only start_q, which reset sets, loaded the first window. A release that
reached start_q an edge before the other flops cleared it while they were
still held, so SPEEDUP stayed high until the next rising RX_EN (design
review R35). The counter now also loads on any edge that finds SPEEDUP
high with nothing left to count, and SU_LEN above 48 gives a 48-cycle
window. Every legal sequence keeps its timing: a scratch Icarus bench that
ran the landed and the new RTL side by side for 400,000 cycles (2,546
windows, SU_LEN at most 48, the receive benches' order among them) found no
difference.

The self-checking bench now drives partial releases in both orders and
SU_LEN of 49 and 63, and counts a failure wherever SPEEDUP stays high for
more than 48 edges with nothing to open a window. The reset test releases
start_q an edge early. The new RTL reads 0 failed checks of 22,291 and 0
unknown outputs; the landed RTL under the same benches reads 442 failed
checks, and the reset test finds its window held open. The planted
short-window fault still reads 160. The flow closes with no violation, with
72.06 and 73.97 ns of setup slack and 0.424 and 0.312 ns of hold slack at
the slow and fast corners (``benches/flow.py`` run alone on 2 cores,
2026-12-21).

12.4 What ends each failing row of the carrier record
-----------------------------------------------------

The carrier record (datasheet, section 6) was made on the receiver before
the input pairs' repair, and its deck printed only the servo's outputs
among the operating points. The table names the limit that ends each
failing row from those figures and from the IF DC that the level puts on
each side, 0.95 of the pin's peak as the noise bench's mixer runs give it
at -5 dBm (166 to 172 mV of 178 mV), around VCM (0.405 V at
ss_cold, 0.45 V at tt, 0.495 V at ff_hot). The P-side input pairs run out
of range near 0.645 V at ss_cold (block testbench, section 12.1), and the
servo's outputs cannot pull below a few tens of millivolts.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 10 14 40

   * - corner
     - carrier (dBm)
     - settling (mV)
     - YN (V)
     - IFP / IFN (V)
     - limit
   * - tt
     - +1
     - 185.7
     - 0.016
     - 0.79 / 0.11
     - servo swing: YN at its floor leaves the DC uncancelled
   * - ss_cold
     - 0
     - 116.4
     - 0.011
     - 0.71 / 0.10
     - servo swing, and the P-side pairs' input range (IFP 60 mV above
       it)
   * - ss_cold
     - +1
     - 334.1
     - 0.009
     - 0.74 / 0.07
     - servo swing, and the P-side pairs' input range (IFP 95 mV above
       it)
   * - ff_hot
     - +1
     - 58.5
     - 0.030
     - 0.83 / 0.16
     - servo swing

The rows at -90 degrees are the same limits on the Q path (185.3, 118.1,
334.0 and 55.5 mV against 185.7, 116.4, 334.1 and 58.5 mV at phase 0);
the Q path's servo was not printed. Every failing row has YN at 9 to
32 mV, while every row met at phase 0 has YN at 32 mV or more (tt at 0 dBm,
0.032 V, reads 5.7 mV). The output stage ends no row: the residue is a DC
that the servo could not cancel, and stage two's outputs were not printed.
Raising the carrier margin therefore needs the servo's and stage two's
common mode moved up from VDD/4, which belongs to a carrier mode, together
with more input range at ss_cold.

The conversion bench now prints the I path's operating point over the
last 0.5 us before the settling instant (IF nodes, stage one's and stage
two's outputs, the servo's outputs, and the source-drain voltage of each
P-side tail and N-side pair), so a later ``make carrier`` names the limit
directly. The record's rows at phase 0 and at 0 and +1 dBm were run again
on the repaired receiver with the new conversion bench (``signoff sim
signoff/isar.toml conversion --corner tt,ss_cold,ff_hot --at
carrier=316m,355m --at carrier_phase=0`` on commit d2035cc, 2026-12-21,
log in build/carrier/carrier.log). The other levels and phases were not
run again. The table gives each row with its operating point, where the
P tail and N pair columns are the source-drain voltages of stage one's
P-side tail device and N-side input pair.

.. list-table::
   :header-rows: 1
   :widths: 10 9 10 10 10 12 9 9 9 22

   * - corner
     - carrier (dBm)
     - I drop (dB)
     - I settling (mV)
     - Q settling (mV)
     - IFP / IFN (V)
     - YN (V)
     - P tail (V)
     - N pair (V)
     - limit
   * - tt
     - 0
     - 0.084
     - 4.23
     - 1.11
     - 0.757 / 0.155
     - 0.036
     - 0.424
     - 0.271
     - met
   * - tt
     - +1
     - 0.433
     - 156.3
     - 1.14
     - 0.795 / 0.120
     - 0.017
     - 0.392
     - 0.241
     - servo swing
   * - ss_cold
     - 0
     - 0.674
     - 102.7
     - 0.93
     - 0.715 / 0.109
     - 0.011
     - 0.145
     - 0.297
     - servo swing and P-side input range
   * - ss_cold
     - +1
     - 2.160
     - 316.5
     - 0.99
     - 0.752 / 0.073
     - 0.009
     - 0.116
     - 0.267
     - servo swing and P-side input range
   * - ff_hot
     - 0
     - 0.106
     - 2.44
     - 1.55
     - 0.799 / 0.201
     - 0.080
     - 0.692
     - 0.254
     - met
   * - ff_hot
     - +1
     - 0.700
     - 21.66
     - 1.35
     - 0.837 / 0.166
     - 0.034
     - 0.660
     - 0.224
     - servo swing

The same rows fail as in the landed record, and the operating points bear
out the limits named above. In every failing row YN sits at 9 to 34 mV.
At ss_cold the P-side tail device keeps only 116 to 145 mV from source to
drain, against 0.39 V or more at the other corners, so the P-side pair is
at the top of its input range there as well. The N-side pairs keep at
least 224 mV in every row, so the repaired input pair ends no row. The
residues are smaller than the landed record's (156 against 186 mV at tt
and +1 dBm, 21.7 against 58.5 mV at ff_hot), and ff_hot at +1 dBm now
misses by 1.7 mV. The I drop is now the path's loaded gain against its
own clear gain, where the landed record took it against the separate clear
I path, so the two drops differ in definition.

12.5 CPU time
-------------

The budget is the landed receiver's whole ``.ci/run`` (commit 7ce892b):
the repaired receiver's may cost at most as much CPU time, both timed with
``/usr/bin/time`` (user plus sys) on clean clones with an empty HOME on
this machine, one after the other with nothing else running. Two such
pairs were run on 2026-12-21, the first from 06:29 with the landed
receiver first, the second from 08:57 with the repaired receiver first,
so that a drift of the machine's speed during a pair does not favour one
side. Every run ended in SIGNOFF PASS on both configurations, and the
repaired receiver's figures equal those of the sign-off run of commit
7d39690 (README, results). Commits d2035cc and 2ee7131 differ from
7d39690 only in documents, the layout picture, the open items' text and
one test comment. The table gives the four runs.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - run
     - user (s)
     - sys (s)
     - wall
     - ratio within the pair
   * - first pair, landed receiver, commit 7ce892b
     - 11,923.4
     - 251.6
     - 32 min 37 s
     - 1
   * - first pair, repaired receiver, commit d2035cc
     - 11,772.3
     - 274.8
     - 33 min 1 s
     - 0.989
   * - second pair, repaired receiver, commit 2ee7131
     - 12,792.3
     - 299.7
     - 35 min 41 s
     - 0.761
   * - second pair, landed receiver, commit 7ce892b
     - 16,837.9
     - 355.4
     - 46 min 15 s
     - 1

The repaired receiver's CI costs 0.989 and 0.761 times the landed one's
in the two pairs, so the budget is met in both, and the four runs
together give 0.856. The machine's speed moves by more than the effect
measured: the same landed commit took 12,175 and 17,193 CPU s about three
hours apart, and commit 2ee7131, whose simulation work is that
of d2035cc, took 13,661 CPU s (36 min 39 s) in a run of its own at 08:19,
13 % more than d2035cc an hour before. A single pair therefore decides
little, which is why the second pair was run in the other order.

The last clean-clone run, of commit 0608e62 (which adds only this
section's second pair to the documents), started at 10:19 after the
second pair and took 14,247.4 s user and 336.6 s sys, 14,584 CPU s
(40 min 46 s), with SIGNOFF PASS on both configurations and the same
figures. It is not part of a pair: against the landed runs it lies
between 0.85 and 1.20 times, inside the machine's drift, so it decides
nothing on its own.

The table below sums the wall times of each bench's runs in the first
pair, read from the run folders (first file to last file of each run,
eight runs side by side).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - bench
     - landed (s)
     - repaired (s)
     - runs
   * - settle
     - 5,659
     - 5,875
     - 16 samples at tt
   * - conversion
     - 3,533
     - 2,717
     - three corners
   * - iq
     - 766
     - 921
     - three corners
   * - stability
     - 389
     - 403
     - three corners
   * - model
     - 247
     - 304
     - three corners
   * - power
     - 219
     - 289
     - tt
   * - flow
     - 157
     - 195
     - one
   * - noise
     - 83
     - 83
     - three corners
   * - overlap
     - not a row
     - 65
     - three corners

The conversion runs without the separate clear I path take 23 % less
wall time, and the lo_overlap row adds 65 s. The other benches are
unchanged or differ only in their circuit, and their sums move by up to
32 % with what runs beside them, since the repaired conversion runs end
earlier and leave other runs a different share of the machine.

Three earlier runs on this machine, not made back to back, gave 1.13.
The landed receiver took 14,819.9 s user and 343.6 s sys (43 min 21 s) at
00:57, and the repaired receiver 16,674.5 and 406.6 s (50 min 20 s,
commit 97f82a4) and 16,724.9 and 408.7 s (51 min 21 s, commit 7d39690)
about three hours later. They are kept as a record of the machine's
drift, not as a measure of the design. The run of commit 97f82a4 ran
every bench in full but failed the conversion rows, because the names of
stage one's nodes in the deck's new operating-point prints did not match
the extraction (section 1).

13. The Bessel filter
=====================

13.1 Filter
-----------

Each biquad was first sized from the Bessel table (pole pairs at 1.430
and 1.603 times the cut-off, Q of 0.522 and 0.806) with every resistor at
10 kohm, f0 = 1 / (2 pi R sqrt(C1 C2)) and Q = sqrt(C2 / C1) RQ / R. With
the op-amps' lag left uncorrected, f0 fell by 19 % and Q rose by 18 %,
for 4.9 % of group-delay error to 1.5 MHz. Fitting each section to its
own f0 and Q gave 4.8 %, because each section's error also moves the
other's share of the delay. A scratch search over the two capacitor
scales and the two damping resistors, with the whole filter's response
from the filter bench, minimized the group-delay error with the cut-off
held at 2.83 MHz and gave 0.49 % at tt (capacitors x0.789 and x0.926,
RQ 9.70 and 7.81 kohm). The sections' own Q values then sit off the table
(0.585 and 0.685), and only the cascade is Bessel-like.

The damping resistor sits on each section's output integrator, where the
classic arrangement puts it on the input one. The loop is the same, but
at baseband the output then sees only R1, R3 and the first op-amp, so the
resistors' noise at the output fell from 48 to 64 nV/rtHz to 36.5 nV/rtHz
(scratch .noise runs). Half of each op-amp tail is fed from a line of
(VDD - VSG) / 126 kohm, which follows the poly resistors, so that the
op-amps' bandwidth moves with the filter's RC and the cut-off spread over
the corners (1.537) stays inside the row's window (1.565).

13.2 Stage two's drive and common mode
--------------------------------------

Stage two's op-amp sources the servo's current in R6 under the carrier
(9 uA on the N side) and, with the filter, up to 25 uA of tag current
into R6 and the 10 kohm input. With the landed 35 uA pull-up, stage two
alone reached -41 dBc of HD3 at ff_hot with a -30 dBm tag. The pull-up is
now 70 uA (M7 m = 14) and M6 two fingers, which adds 0.13 mW per path.
Class A was kept, since it adds no node and no loop to stage two.

Stage two's common-mode reference is now 250 kohm from each input into
1 pF (0.14 us), where it was 2 x 2 Mohm into 10 pF (16 kHz). It still
takes only the common mode of stage two's inputs, so it stays out of
stage two's loops, and it loads stage one by 500 kohm differential
(0.7 uA under the carrier). For a step of stage two's input common mode
alone the output common mode settles within 0.25 mV in 0.23 to 0.61 us
against 25 to 30 us before (scratch runs). A supply step of 10 mV, with a
9 MHz LO running, gives the records in the table below (scratch copies of
the power bench, output common mode averaged over 1 us).

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 18 16 16

   * - corner
     - reference
     - peak excursion (mV)
     - final shift (mV)
     - within 0.25 mV
     - power-up, LO running
   * - tt
     - 16 kHz
     - 5.49
     - +2.09
     - 34.6 us
     - 73.2 us
   * - tt
     - 0.14 us
     - 2.07
     - +2.07
     - 6.4 us
     - 19.0 us
   * - fs_tt
     - 16 kHz
     - 7.20
     - -7.18
     - 39.3 us
     - 78.7 us
   * - fs_tt
     - 0.14 us
     - 7.61
     - -7.61
     - 9.2 us
     - 22.0 us

The faster reference did not bring the power bench's power-up inside its
window by itself. The output common mode now follows the IF nodes' common
mode at unity, and the bench's 10 us of slow LO left the IF nodes about
7 mV short while the RF pin's divider and its 82 pF (about 2.2 us) were
still settling; they then crept through the 11 Mohm bias elements, which
set 131.3 us at fs_tt. The bench's slow LO now runs at 9 MHz from 2 to
40 us.

Stage two's output common mode sits above its input common mode by 22,
18 and 32 mV at tt, ss_cold and ff_hot, and by 92, 144 and 162 mV at
ff_hot_hv_rchigh, fs_tt and ff_hot_lv (scratch operating points). The
servo's common-mode amplifier M9 runs in triode (source-drain 220 mV at
tt, 75 mV at fs_tt), because CMO sits near 0.95 V, so CMS settles 54 mV
under CMREF at fs_tt and R6/R5 multiplies it by 2.71. Up to 16 uA per
side of common-mode current then flows into the filter's input network at
ff_hot_lv, against none planned, and a 10 mV supply step moves the output
common mode by 7.6 mV at fs_tt. At ff_hot_lv the stability bench keeps
63.3 degrees, and a scratch run of stage two alone compresses a -30 dBm
tag by 0.03 dB with -55 dBc of HD3 there. The repair, drain headroom for
the servo's common-mode amplifier, is left open.

13.3 Benches
------------

The receiver cell now holds ``rxfront`` (both paths to stage two with the
shared references) and a ``bessel`` on each path. The conversion and
settle benches run ``rxfront`` or ``channel`` with ``bessel_load`` on
stage two's outputs, so the 900 MHz transients that carry the locked rows
hold the filter's input network but not its 130 transistors. The noise
bench loads both paths with ``bessel_load``, since the filter's own noise
is the filter bench's row, and the stability bench loads the I path with
the filter itself and the Q path with ``bessel_load``. The load lives in
benches/bessel_load.inc with the same resistor devices as the filter's
input, because its virtual ground is an ideal buffer of VCM and no ideal
element belongs in a cell. The ac, iq and power benches run the whole
receiver. The ac bench reads the locked flatness at stage two's outputs
and the receiver's flatness at the pins from one sweep.

The stability bench builds the filter from its two biquads, so that each
op-amp's outputs open at its pins (loops f1 to f4), and it runs them at
the quiescent point and under the carrier in the open speed-up state
alone, since no switch reaches them. The lowest margin of the receiver is
now the filter's output op-amp's common-mode loop under the carrier
(62.7, 65.1 and 62.4 degrees at tt, ss_cold and ff_hot). The Miller
capacitor's planted fault is aimed at a typical-corner copy of the
phase-margin row (phase_margin_tt), as the Q path's fault is at
iq_phase_error_tt.

The model bench runs a block run of the filter at its corner (operating
points at 0 and 10 mV, an ac sweep and .noise) and carries the channel's
gain, noise and sensitivity through it to the pins. The offset bench runs
only the filter's operating point in each of 16 fixed-seed samples and
adds the worst of the channel's settling residuals of a recorded sign-off
run (model/channel_residual.csv) at the filter's DC gain. The file first
held the run of commit 0608e62 (3.251 mV) and now holds that of commit
50e4801 (3.257 mV), the first with stage two's new drive. It must be
written again (``make residual``) whenever the channel changes, since the
offset bench does not run the channel. After the sign-off runs, ``make test`` compares
the model's gain at the pins with the iq bench's gains of the same run
(model/agreement.py, at most 1 dB).

The measurement and model tests were checked against the one-line slips
of design review R24 by applying each slip to a copy of the code and
running the unit tests. The table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - slip
     - caught before
     - caught now by
   * - the clear channel's settling read as the loaded one
     - yes
     - the conversion tests of each figure's own window and instant
   * - the clear channel's gain read as the loaded one
     - yes
     - the same, and seven older tests
   * - noise read at 2 MHz in the noise bench
     - no
     - a sloped noise density (noise bench test)
   * - noise read at 2 MHz in the model
     - no
     - a sloped density and the filter's noise tests
   * - phase noise interpolated in linear frequency
     - no
     - a phase-noise point between table entries, and the end-to-end
       sensitivity test
   * - sensitivity without the carrier's phase noise
     - no
     - the end-to-end sensitivity, the delay table and the filter tests
   * - reciprocal-mixing noise doubled inside its function
     - yes
     - the 1 MHz known answer and four more
   * - reciprocal-mixing noise doubled where it is added
     - no
     - the end-to-end sensitivity test
   * - the model's loaded gain taken from the quiet run
     - no
     - a test whose carrier and quiet runs differ
   * - the model's noise taken from the quiet chain
     - no
     - the same test

13.4 Crossed corners
--------------------

The ac, noise, stability and filter benches ran at the eight crossed
corners with the filter in place (``signoff sim sweeps/crossed.toml``
on the cells and benches of commit 50e4801, runs of 2026-12-21). The stability run at fs_tt and the settle runs at ff_hot_lv
and fs_tt were stopped unfinished to leave the machine to the timed CI
runs, and the power bench was not run at the crossings with the filter.
The power bench with the new stage two and a stand-in load of 10 kohm and
0.2 pF, and the old 10 us slow LO, gave 98 to 125 us of power-up at every
crossing but fs_tt (131.3 us); with the 9 MHz slow LO to 40 us it gave
40.1 to 41.9 us at all eleven corners (scratch copies). The table gives
the figures that ran.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 12 12

   * - crossing
     - noise, carrier (nV/rtHz)
     - flatness, stage two (dB)
     - flatness, pins (dB)
     - margin (deg)
     - cut-off (MHz)
     - rejection (dB)
     - delay error (%)
     - filter noise (nV/rtHz)
   * - ss_cold_hv
     - 6.96
     - 0.80
     - 2.98
     - 64.7
     - 2.275
     - 37.6
     - 0.81
     - 45.7
   * - ss_hot_lv
     - 10.04
     - 1.19
     - 3.45
     - 66.7
     - 2.237
     - 39.9
     - 1.03
     - 62.2
   * - ff_cold_lv
     - 7.46
     - 0.51
     - 1.20
     - 59.9
     - 3.770
     - 22.1
     - 1.37
     - 47.9
   * - ff_hot_lv
     - 10.83
     - 0.74
     - 1.53
     - 63.3
     - 3.631
     - 24.2
     - 3.92
     - 59.5
   * - ss_cold_lv_rclow
     - 7.37
     - 0.50
     - 1.05
     - 58.7
     - 4.100
     - 20.0
     - 1.77
     - 48.0
   * - ff_hot_hv_rchigh
     - 10.03
     - 1.19
     - 4.00
     - 69.8
     - 2.035
     - 42.1
     - 1.28
     - 59.7
   * - sf_tt
     - 8.75
     - 0.81
     - 2.12
     - 61.9
     - 2.840
     - 31.1
     - 0.71
     - 54.1
   * - fs_tt
     - 9.00
     - 0.83
     - 2.22
     - not finished
     - 2.812
     - 31.2
     - 1.29
     - 53.1

The specification's rows hold at every crossing that ran (noise at most
10.83 nV/rtHz, stage two's flatness at most 1.19 dB, margin at least
58.7 degrees). The filter's own rows do not. Its cut-off spans 2.03 to
4.10 MHz, 2.0 times, because the crossings put the passives' spread
against the temperature that the locked corners pair with it (high RC at
85 C, low RC at -40 C), and the filter is untrimmed. With it the
rejection falls to 20.0 dB at ss_cold_lv_rclow, and at the two hot
crossings with high RC the Bessel's loss at 2 MHz (2.3 and 2.8 dB) and
stage two's own droop (1.19 dB) put the pins' flatness at 3.45 and
4.00 dB. At ff_hot_lv the op-amps' bias line, (VDD - VSG) / R, falls with
the 1.62 V supply while the RC does not, so their bandwidth drops and
the group-delay error reaches 3.92 %. A trim of the cut-off (a switched
capacitor bank set once per part) and a bias line that follows only the
resistors are the repairs. They are not made, and the item stays in
signoff/pending.

13.5 CPU time
-------------

One iq run through both filters at tt, timed before the other benches
moved, took 1,096.2 s user and 8.5 s sys (18 min 30 s) on this machine,
with other simulations running beside it. The last sign-off run of the
receiver without the filter (commit 0608e62) took 399 s of wall time for
the same run. The first 1.2 us of the iq deck, run alone with and without
the filters, took the same 48,146 time points and 165,435 iterations, in
336 s against 125 s, so the filters' 130 transistors cost 2.7 times per
iteration, and no numerical setting is behind it. Device bypass
(``.option bypass=1``) saved about a quarter of that and was not taken,
since it changes every transient's numerics.

The stability bench took 535 s at tt with the filter's loops added in
both speed-up states, against 148 s before. Every ac sweep redoes the
operating point, and gmin stepping took 4,587 iterations for it; source
stepping takes about 770, and where it fails (about half the points at
ff_hot) the bench's transient fallback finds the point in under a second.
With the filter's loops in the open state alone and gmin stepping
skipped, the bench takes 130 s at tt with the same margins within
0.002 degrees. In the sign-off run of commit 50e4801 it took 135, 228 and
922 s at tt, ss_cold and ff_hot: at ff_hot about half the points come
from the transient fallback, which there takes longer than gmin stepping
did, and signoff notes that an operating point converged only by it. The
points are checked against their targets within 1 mV. The power bench
took 905 s at tt with the filters and the 10 us slow LO, against 368 s
without the filters, and 563 s with the 9 MHz slow LO in the sign-off run.
The iq runs took 1,041 to 1,076 s there against 365 to 399 s in the last
sign-off run without the filter.

The whole ``.ci/run`` of commit 50e4801, on a clean clone with an empty
HOME and nothing else running, took 17,644.4 s user and 318.1 s sys,
17,962 CPU s (1 h 14 min 13 s), and ended in SIGNOFF PASS on both
configurations, with the model within 0.124 dB of the iq bench. The
landed receiver (commit 7ce892b) was started right after it for the
back-to-back pair, and that run had not ended when this record was
written, so the pair is not complete and the budget of 1.10 times is not
shown. Against the landed receiver's earlier runs on this machine the
ratio would be 1.47 (12,175 CPU s at 06:29), 1.04 (17,193 CPU s at
08:57) and 1.18 (15,164 CPU s at 00:57), so the machine's drift alone
spans the budget. From the run folders, the iq runs (three corners and
the Q path's fault) add about 2,700 s, the power bench about 200 s, and
the stability bench at ff_hot in both configurations about 1,500 s,
where its transient fallback is slow; at tt the stability runs took
about as long as before and at ss_cold 20 to 50 % longer. The wall time is set by those two ff_hot stability
runs and the settle samples.

