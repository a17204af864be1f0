* ============================================================================
* receiver.spice : quadrature receiver, I and Q paths on one RF pin
* ============================================================================
* Leaf cells come from the bench's includes.

.subckt receiver RF LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN SPEEDUP IBIAS
+                VDD VSS

* paths to stage two
XFRONT   RF LOIP LOIN LOQP LOQN I2P I2N Q2P Q2N SPEEDUP IBIAS VCM IBI IBQ VDD VSS
+        rxfront

* Bessel filters, the receiver's outputs
XFI      I2P I2N IOUTP IOUTN VCM IBI VDD VSS        bessel
XFQ      Q2P Q2N QOUTP QOUTN VCM IBQ VDD VSS        bessel

* wire load estimate, stage two to the filter
CWI2P    I2P   VSS 20f
CWI2N    I2N   VSS 20f
CWQ2P    Q2P   VSS 20f
CWQ2N    Q2N   VSS 20f

.ends receiver
