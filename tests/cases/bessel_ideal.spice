* ============================================================================
* bessel_ideal.spice : ideal fourth-order Bessel stand-in for the filter
* ============================================================================
* Same name and ports as the filter cell. Two second-order sections of
* ideal elements, pole pairs at 1.430 and 1.603 times the cut-off with Q of
* 0.522 and 0.806, DC gain 1, no offset. Each section's 10 kohm makes its
* thermal noise, so the filter's own output noise is not zero.
.subckt bessel INP INN OUTP OUTN VCM IB VDD VSS
.param cutoff = 2.85meg
.param rsec   = 10k
.param w1     = {2 * 3.14159265358979 * 1.430 * cutoff}
.param w2     = {2 * 3.14159265358979 * 1.603 * cutoff}
.param c1     = {1 / (0.522 * w1 * rsec)}
.param c2     = {1 / (0.806 * w2 * rsec)}

* ----------------------------------------------------------------------------
* Input network
* ----------------------------------------------------------------------------
* 10 kohm from each input to an ideal copy of VCM, the load that the first
* biquad's input resistors put on stage two
EREF   ref   VSS  VCM   VSS  1
RLDP   INP   ref  10k   noisy=0
RLDN   INN   ref  10k   noisy=0

* ----------------------------------------------------------------------------
* Sections
* ----------------------------------------------------------------------------
* series R, L and shunt C, each driven by an ideal buffer
EIN    in1   VSS  INP   INN  1
RS1    in1   mid1 {rsec}
LS1    mid1  out1 {1 / (w1 * w1 * c1)}
CS1    out1  VSS  {c1}
EMID   in2   VSS  out1  VSS  1
RS2    in2   mid2 {rsec}
LS2    mid2  out2 {1 / (w2 * w2 * c2)}
CS2    out2  VSS  {c2}

* ----------------------------------------------------------------------------
* Outputs about VCM
* ----------------------------------------------------------------------------
EOUTP  OUTP  ref  out2  VSS  0.5
EOUTN  OUTN  ref  out2  VSS  -0.5
.ends bessel
