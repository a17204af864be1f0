* model : Bessel filter alone, response, output noise and offset
* ============================================================================
* filter.sp : block run of the filter at the model's corner
* ============================================================================
* The model's bench puts the corner header, the cell netlist (with the filter
* cell, or its stand-in) and the parameter dc_only in front of this. With
* dc_only = 1 only the operating points run.

.csparam dc_only = {dc_only}

VDD      vdd 0 {vdd}
IBIAS    ibias 0 10u
RIB      ibias 0 10meg
XBIAS    ibias ib ibq vcm vdd 0 bias

* ----------------------------------------------------------------------------
* Filter, driven as stage two drives it
* ----------------------------------------------------------------------------
* Noiseless ideal sources about VCM, so that the noise at the outputs is the
* filter's own. VIN steps by 10 mV for the DC gain.
EVCM     vcm_copy 0 vcm 0 1
VIN      vin 0 dc 0 ac 1
EINP     inp vcm_copy vin 0 0.5
EINN     inn vcm_copy vin 0 -0.5

XFILT    inp inn outp outn vcm ib vdd 0 bessel
CLP      outp 0 1p
CLN      outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* offset and DC gain
op
let out_dc = v(outp) - v(outn)
let out_cm = (v(outp) + v(outn)) / 2 - v(vcm)
set offset_volts = $&out_dc
set common_volts = $&out_cm
alter vin dc = 10m
op
let out_step = v(outp) - v(outn)
echo filter $offset_volts $&out_step 0.01 $common_volts > filter_op.txt
alter vin dc = 0

if dc_only = 0
  ac dec 20 100 100meg
  let h = v(outp) - v(outn)
  wrdata filter_ac.txt h

  noise v(outp, outn) vin dec 20 1k 10meg
  setplot previous
  wrdata filter_noise.txt onoise_spectrum
end
.endc
.end
