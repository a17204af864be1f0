* ============================================================================
* bessel_load.inc : the filter's input network as stage two's load
* ============================================================================
* Biquad A's input resistors, the same devices as in cells/bessel.spice,
* for benches that run the channel without the filter's transistors. Their
* far ends sit on an ideal buffer of VCM, which stands in for the first
* op-amp's virtual ground. It draws nothing from the VCM line, whose
* divider has 34 kohm of source resistance.

.subckt bessel_load INP INN VCM VSS
XR1P  INP   VG    VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
XR1N  INN   VG    VSS  sky130_fd_pr__res_high_po  w=0.35 l=9.08
EVG   VG    VSS   VCM  VSS  1
.ends bessel_load
