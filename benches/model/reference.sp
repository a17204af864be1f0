* model : whole channel on transistors, gain at 500 kHz without the carrier
* ============================================================================
* reference.sp : transistor reference of the model's gain
* ============================================================================
* The model's bench puts the corner header, the cell netlist, stage2,
* channel, the LO (benches/lo.inc) and the parameters tone (peak volts at the
* pin) and tone_offset (from the LO) in front of this.
* The window stays closed: with no carrier there is nothing to settle, and
* the operating point has S1 and S2 open as in the receive phase.

VDD      vdd 0 {vdd}
* I phases of the four-phase LO
RLOP     loip_src lop 50
RLON     loin_src lon 50

* tag tone from t = 0, 50 ohm, AC-coupled
VTONE    rf_src 0 sin(0 {tone} {lo_frequency+tone_offset} 0)
RRF      rf_src rf_cpl 50
CRF      rf_cpl rf 1u

VSU      speedup_src 0 0
RSU      speedup_src speedup 1k
IBIAS    ibias 0 10u
RIB      ibias 0 10meg

XBIAS    ibias ib ibq vcm vdd 0 bias
XRFB     rf vdd 0 rfbias
XDRV     speedup su vdd 0 swdrv
XCH      rf lop lon outp outn su ib vcm vdd 0 channel
CLP      outp 0 1p
CLN      outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
* the conversion bench's step limit, without its carrier
tran 2n 2.55u 0 25p
linearize v(outp) v(outn)
wrdata reference.txt v(outp) v(outn)
.endc
.end
