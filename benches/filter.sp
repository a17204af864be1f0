* filter : Bessel filter alone, response, noise, offset and power
* ============================================================================
* filter.sp : the Bessel filter on its own bias block
* ============================================================================

.include cells/bias.spice
.include cells/opamp_fd.spice
.include cells/bessel.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The filter has its own supply so that its power is read apart from the
* bias block's.
VDD      vdd  0 {vdd}
VDDF     vddf 0 {vdd}
IBIAS    ibias 0 10u
RIB      ibias 0 10meg
XBIAS    ibias ib ibq vcm vdd 0 bias

* ----------------------------------------------------------------------------
* Source and load
* ----------------------------------------------------------------------------
* Ideal differential source about a buffered copy of VCM, so that the
* source draws nothing from the bias block's divider
EVCM     vcm_source 0 vcm 0 1
VIN      in 0 dc 0 ac 1
EINP     inp vcm_source in 0 0.5
EINN     inn vcm_source in 0 -0.5

XF       inp inn outp outn vcm ib vddf 0 bessel

* receiver pins
CLP      outp 0 1p
CLN      outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let offset_mv = abs(v(outp) - v(outn)) * 1e3
let common_mode_mv = abs((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
let power_mw = -i(vddf) * v(vddf) * 1e3
print offset_mv common_mode_mv power_mw

* ----------------------------------------------------------------------------
* Response
* ----------------------------------------------------------------------------
ac dec 200 10k 100meg
let gain = v(outp) - v(outn)
wrdata filter_ac.txt gain

* ----------------------------------------------------------------------------
* Output noise
* ----------------------------------------------------------------------------
noise v(outp, outn) vin lin 1 200k 200k
setplot noise1
let noise_nv = onoise_spectrum * 1e9
print noise_nv
.endc
.end
