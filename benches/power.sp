* power : whole channel from a supply ramp, counter held in reset
* ============================================================================
* power.sp : supply power after power-up
* ============================================================================

.include cells/bias.spice
.include cells/mixer.spice
.include cells/opamp_ln.spice
.include cells/opamp.spice
.include cells/servo.spice
.include cells/swdrv.spice
.include cells/stage1.spice
.include cells/stage2.spice
.include cells/channel.spice

* supply ramp, 1 us
VDD      vdd 0 pwl(0 0 1u {vdd})

.include benches/lo.inc
RLOP     lop_src lop 50
RLON     lon_src lon 50

* counter in reset holds SPEEDUP high; it follows the supply like a cell output
RSU      vdd speedup 1k

* RF source idle, 50 ohm, through a 900 MHz coupling capacitor (18 ohm at
* the LO) that starts discharged like the real one
RRF      0 rf_cpl 50
CRF      rf_cpl rf 10p

IBIAS    ibias 0 10u
RIB      ibias 0 10meg

XCH      rf lop lon outp outn speedup ibias vdd 0 channel
CLP      outp 0 1p
CLN      outn 0 1p

.control
set num_threads=1
save i(vdd) v(vdd) v(outp) v(outn) v(xch.vcm) v(xch.ib) v(xch.out1p) v(xch.out1n)
tran 1n 5u 0 50p uic
meas tran supply_current avg i(vdd) from=4u to=5u
meas tran supply_volts avg v(vdd) from=4u to=5u
let power_mw = -supply_current * supply_volts * 1e3
print power_mw
meas tran vcm_v find v(xch.vcm) at=4.9u
meas tran ib_v find v(xch.ib) at=4.9u
meas tran out1p_v find v(xch.out1p) at=4.9u
meas tran outp_v find v(outp) at=4.9u
.endc
.end
