* model : stage one and stage two with the servo, gain, noise and offset
* ============================================================================
* stages.sp : block runs of the two stages and the held mixer
* ============================================================================
* The model's bench puts the corner header, the cell netlist, stage2 and the
* parameter carrier_if (the carrier's DC at each IF node) in front of this.

VDD      vdd 0 {vdd}
IBIAS    ibias 0 10u
RIB      ibias 0 10meg
XBIAS    ibias ib ibq vcm vdd 0 bias

* ----------------------------------------------------------------------------
* Stage one and stage two, as in the channel cell
* ----------------------------------------------------------------------------
* The inputs sit at VCM, or at VCM +/- carrier_if for the carrier's point,
* and take the differential test signal from VIN. Each is driven as the
* switching mixer drives it, through about 150 ohm (source and switch over
* the duty) into its hold capacitor. The sources and the 150 ohm are
* noiseless, because the model adds the mixer's folded noise itself.
EVCM     vcm_copy 0 vcm 0 1
VCARP    carp vcm_copy dc {carrier_if}
VCARN    carn vcm_copy dc {-carrier_if}
VIN      vin 0 dc 0 ac 1
EINP     inp_src carp vin 0 0.5
EINN     inn_src carn vin 0 -0.5
RSRCP    inp_src inp 150 noisy=0
RSRCN    inn_src inn 150 noisy=0
XCIFP    inp 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=10
XCIFN    inn 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=10

XS1      inp inn out1p out1n out1p out1n su ib vdd 0 stage1
XS2      out1p out1n outp outn outp outn yp yn yp yn yp yn cmfb cmfb su ib vdd 0
+        stage2
XDRV     speedup su vdd 0 swdrv
CLP      outp 0 1p
CLN      outn 0 1p
CW1P     out1p 0 20f
CW1N     out1n 0 20f
CWSU     su    0 50f

* speed-up window: closed (SPEEDUP low) for the small-signal runs. The
* transient starts inside it and ends it at 50 ns through the switch driver,
* so S1 and S2 open and leave their channel charge.
VSU      speedup_src 0 pwl(0 0)
RSU      speedup_src speedup 1k

* ----------------------------------------------------------------------------
* Held mixer
* ----------------------------------------------------------------------------
* P switch on, N switch off, 50 ohm source: the noise of the source and the
* switch at IFP, before the switching folds it
VHLOP    hlop_src 0 {vdd}
VHLON    hlon_src 0 0
RHLOP    hlop_src hlop 50
RHLON    hlon_src hlon 50
VHRF     hrf_src 0 dc 0 ac 1
RHRF     hrf_src hrf_cpl 50
CHRF     hrf_cpl hrf 1u
XHMIX    hrf hlop hlon hifp hifn vcm vdd 0 mixer
XHRFB    hrf vdd 0 rfbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 1u 3m 0

foreach point carrier quiet
  strcmp carrier $point carrier
  if $carrier <> 0
    alter vcarp dc = 0
    alter vcarn dc = 0
  end

  op
  let out_dc = v(outp) - v(outn)
  let out1_dc = v(out1p) - v(out1n)
  let in_dc = v(inp) - v(inn)
  let supply = v(vdd)
  set supply_volts = $&supply
  echo $point $&out_dc $&out1_dc $&in_dc > stages_{$point}_op.txt

  ac dec 20 100 100meg
  let g1 = (v(out1p) - v(out1n)) / (v(inp) - v(inn))
  let g2 = (v(outp) - v(outn)) / (v(out1p) - v(out1n))
  wrdata stages_{$point}_ac.txt g1 g2

  noise v(out1p, out1n) vin dec 20 1k 10meg
  setplot previous
  wrdata stages_{$point}_noise1.txt inoise_spectrum
  noise v(outp, outn) vin dec 20 1k 10meg
  setplot previous
  wrdata stages_{$point}_noise.txt inoise_spectrum
end

* held mixer, quiescent only
noise v(hifp) vhrf dec 20 1k 10meg
setplot previous
wrdata mixer_noise.txt inoise_spectrum

* switch charge: the window ends at 50 ns, from its reset state
* Gear integration, because with the trapezoidal rule this transient
* crawled at steps down to 4 ps at the quiescent point at ff_hot, a third
* of them rejected, for over 10 minutes. Gear reads the same offset at tt
* and ss_cold.
alter @vsu[pwl] = [ 0 $supply_volts 50n $supply_volts 50.2n 0 ]
option method=gear
save v(outp) v(outn)
tran 0.5n 1.05u
wrdata stages_opening.txt v(outp) v(outn)
.endc
.end
