* ============================================================================
* channel.spice : one receive path, mixer to output
* ============================================================================
* Leaf cells come from the bench's includes.

.subckt channel RF LOP LON OUTP OUTN SU IB VCM VDD VSS

* down-conversion
XMIX     RF LOP LON IFP IFN VCM VDD VSS             mixer

* stage one, loops closed at the pins
XS1      IFP IFN OUT1P OUT1N OUT1P OUT1N SU IB VDD VSS stage1

* stage two and servo, loops closed at the pins
XS2      OUT1P OUT1N OUTP OUTN OUTP OUTN YP YN YP YN YP YN CMFB CMFB SU IB VDD VSS
+        stage2

* wire load estimate
CW1P     OUT1P VSS 20f
CW1N     OUT1N VSS 20f
CWSU     SU    VSS 50f

.ends channel
