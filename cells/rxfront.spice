* ============================================================================
* rxfront.spice : both receive paths to stage two, shared references
* ============================================================================
* Leaf cells come from the bench's includes.

.subckt rxfront RF LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN SPEEDUP IBIAS
+               VCM IBI IBQ VDD VSS

* shared references
XBIAS    IBIAS IBI IBQ VCM VDD VSS                  bias
XRFB     RF VDD VSS                                 rfbias

* speed-up drive for both paths
XDRV     SPEEDUP SU VDD VSS                         swdrv

* paths
XI       RF LOIP LOIN IOUTP IOUTN SU IBI VCM VDD VSS channel
XQ       RF LOQP LOQN QOUTP QOUTN SU IBQ VCM VDD VSS channel

* wire load estimate, RF and SU run between the paths
CWRF     RF    VSS 30f
CWSU     SU    VSS 50f

.ends rxfront
