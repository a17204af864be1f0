* ============================================================================
* lo.inc : 900 MHz LO pair for the transient benches
* ============================================================================

* LO, 900 MHz complementary pair, 50 % duty, 50 ohm
* A tanh-shaped square wave has no breakpoints, so ngspice does not restart
* its step four times a period. A sharpness of 3.9 gives 100 ps from 10 % to
* 90 %. Each counter event moves the transient's step pattern against the
* LO, which leaves numerical noise on the output that the step limit sets
* (conversion.sp and settle.sp).
.param lo_frequency = 900meg
.param lo_sharpness = 3.9
BLOP     lop_src 0 v = {vdd/2} * (1 + tanh({lo_sharpness} * sin(2 * pi * {lo_frequency} * time)))
BLON     lon_src 0 v = {vdd/2} * (1 - tanh({lo_sharpness} * sin(2 * pi * {lo_frequency} * time)))
