* power : quadrature receiver from a supply ramp, counter held in reset
* ============================================================================
* power.sp : power-up time and supply power after power-up
* ============================================================================

.include cells/bias.spice
.include cells/rfbias.spice
.include cells/mixer.spice
.include cells/opamp_ln.spice
.include cells/opamp.spice
.include cells/servo.spice
.include cells/swdrv.spice
.include cells/stage1.spice
.include cells/stage2.spice
.include cells/channel.spice
.include cells/rxfront.spice
.include cells/opamp_fd.spice
.include cells/bessel.spice
.include cells/receiver.spice

.param lo_frequency = 900meg
.param lo_start     = 150u
* LO during the power-up, 100 times slower, for 38 us from the end of the
* supply ramp
.param slow_frequency = 9meg
.param slow_start     = 2u
.param slow_periods   = 342
* each phase 22 % of its period wide at half swing, as in lo.inc
.param lo_width       = 0.22

* supply ramp, 1 us
VDD      vdd 0 pwl(0 0 1u {vdd})

* LO
* All phases stay low, the LO's idle state, until the supply is up. The LO
* then runs at 9 MHz until 40 us, idles again, and runs at 900 MHz from
* lo_start for the last 0.3 us, where the supply power is read. Only a
* running LO ties the IF nodes to RF's divider: with every phase low they
* charge through 11 Mohm (213 us) and the power-up took 145 us. Once they
* sit at RF's DC, which is VCM, they stay there with the LO idle. The RF
* pin's divider and its 82 pF settle with about 2.2 us, and a 10 us slow LO
* left the IF nodes 7 mV short, from where they crept through 11 Mohm past
* 130 us at fs_tt. A 900 MHz LO over the whole power-up would need 150 us
* of steps of a few picoseconds. Pulse
* sources are used here, not lo.inc, because their breakpoints keep the
* 10 ns step limit from skipping LO edges. Each phase is the sum of its
* slow and fast parts, and the phases follow one another by a quarter period
* (LOIP, LOQP, LOIN, LOQN).
VLOIPS   loip_slow 0 pulse(0 {vdd} {slow_start} 100p 100p {lo_width/slow_frequency-100p} {1/slow_frequency} {slow_periods})
VLOQPS   loqp_slow 0 pulse(0 {vdd} {slow_start+0.25/slow_frequency} 100p 100p {lo_width/slow_frequency-100p} {1/slow_frequency} {slow_periods})
VLOINS   loin_slow 0 pulse(0 {vdd} {slow_start+0.5/slow_frequency} 100p 100p {lo_width/slow_frequency-100p} {1/slow_frequency} {slow_periods})
VLOQNS   loqn_slow 0 pulse(0 {vdd} {slow_start+0.75/slow_frequency} 100p 100p {lo_width/slow_frequency-100p} {1/slow_frequency} {slow_periods})
VLOIP    loip_src loip_slow pulse(0 {vdd} {lo_start} 100p 100p {lo_width/lo_frequency-100p} {1/lo_frequency})
VLOQP    loqp_src loqp_slow pulse(0 {vdd} {lo_start+0.25/lo_frequency} 100p 100p {lo_width/lo_frequency-100p} {1/lo_frequency})
VLOIN    loin_src loin_slow pulse(0 {vdd} {lo_start+0.5/lo_frequency} 100p 100p {lo_width/lo_frequency-100p} {1/lo_frequency})
VLOQN    loqn_src loqn_slow pulse(0 {vdd} {lo_start+0.75/lo_frequency} 100p 100p {lo_width/lo_frequency-100p} {1/lo_frequency})
RLOIP    loip_src loip 50
RLOQP    loqp_src loqp 50
RLOIN    loin_src loin 50
RLOQN    loqn_src loqn 50

* counter held in reset through the whole run, clock stopped, so SPEEDUP
* stays at its reset state
VCLK     clk 0 0
VRST     rst_n 0 0
VRX      rx_en 0 0
VLEN5    len5 0 0
VLEN4    len4 0 0
VLEN3    len3 0 0
VLEN2    len2 0 0
VLEN1    len1 0 0
VLEN0    len0 0 0
.include benches/counter.inc

* RF source idle, 50 ohm, through the board's 82 pF coupling capacitor (2.2
* ohm at 900 MHz), which starts discharged
RRF      0 rf_cpl 50
CRF      rf_cpl rf 82p

IBIAS    ibias 0 10u
RIB      ibias 0 10meg

XRX      rf loip loin loqp loqn ioutp ioutn qoutp qoutn speedup_cell ibias vdd 0
+        receiver
CLIP     ioutp 0 1p
CLIN     ioutn 0 1p
CLQP     qoutp 0 1p
CLQN     qoutn 0 1p

.control
set num_threads=1
save i(vdd) v(vdd) v(ioutp) v(ioutn) v(xrx.vcm) v(xrx.i2p) v(xrx.i2n)
tran 10n 150.3u 0 10n uic

* final values at the end of the power-up, and the same with the LO running
let output_cm = (v(ioutp) + v(ioutn)) / 2
let stage2_cm = (v(xrx.i2p) + v(xrx.i2n)) / 2
let supply_power = -v(vdd) * i(vdd)
meas tran vcm_v avg v(xrx.vcm) from=148u to=150u
meas tran output_cm_v avg output_cm from=148u to=150u
meas tran stage2_cm_v avg stage2_cm from=148u to=150u
meas tran vcm_lo_v avg v(xrx.vcm) from=150.1u to=150.3u
meas tran output_cm_lo_v avg output_cm from=150.1u to=150.3u

* power-up time: the last instant at which VCM, the common mode of the I
* path's stage two or of the receiver's outputs is more than 1 mV from its
* final value. The filter sets the outputs' common mode to VCM on its own,
* so stage two's is watched as well.
let off_vcm = abs(v(xrx.vcm) - vcm_v) gt 1m
let off_cm = abs(output_cm - output_cm_v) gt 1m
let off_stage2 = abs(stage2_cm - stage2_cm_v) gt 1m
let off = (off_vcm + off_cm + off_stage2) gt 0
let before_lo = time lt 150u
let power_up = vecmax(time * off * before_lo)
let power_up_us = power_up * 1e6
let vcm_up_us = vecmax(time * off_vcm * before_lo) * 1e6
let stage2_up_us = vecmax(time * off_stage2 * before_lo) * 1e6
print power_up_us vcm_up_us stage2_up_us

* supply power over the last 180 LO periods; a receiver still moving 20 us
* before the LO starts gives no power figure. The paths are equal and share
* the bias, so each carries half of the receiver's power.
meas tran supply_w avg supply_power from=150.1u to=150.3u
if power_up < 130e-6
  let receiver_power_mw = supply_w * 1e3
  let power_mw = receiver_power_mw / 2
  print power_mw receiver_power_mw
else
  echo "power: not within 1 mV of the final values by 130 us"
end
.endc
.end
