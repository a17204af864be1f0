* ============================================================================
* rfbias.spice : VDD/4 bias of the RF pin
* ============================================================================
.subckt rfbias RF VDD VSS

* Four equal 26.7 kohm sections, three above and one below, give VDD/4
* behind 20 kohm, 400 times the source so it costs no gain. RF has its own
* divider because a board's coupling capacitor starts discharged and would
* otherwise hold VCM low for tens of microseconds after power-up. Both
* mixers share it, so the pin carries exactly one divider.
XRB1  VDD  RB1  VSS  sky130_fd_pr__res_high_po  w=0.35 l=25.67
XRB2  RB1  RB2  VSS  sky130_fd_pr__res_high_po  w=0.35 l=25.67
XRB3  RB2  RF   VSS  sky130_fd_pr__res_high_po  w=0.35 l=25.67
XRB4  RF   VSS  VSS  sky130_fd_pr__res_high_po  w=0.35 l=25.67

.ends rfbias
