* ============================================================================
* lo.inc : 900 MHz LO pair for the transient benches
* ============================================================================

* LO, 900 MHz complementary pair, 50 % duty, 50 ohm
* A tanh-shaped square wave has no breakpoints, so ngspice does not restart
* its step four times a period. A sharpness of 3.9 gives 100 ps from 10 % to
* 90 %. The transients limit the step to 50 ps: each counter event moves the
* step pattern against the LO, and at 100 ps that left 1.6 mV rms of
* numerical noise on the output, at 50 ps 0.14 mV (one channel, 3.5 us,
* tt).
.param lo_frequency = 900meg
.param lo_sharpness = 3.9
BLOP     lop_src 0 v = {vdd/2} * (1 + tanh({lo_sharpness} * sin(2 * pi * {lo_frequency} * time)))
BLON     lon_src 0 v = {vdd/2} * (1 - tanh({lo_sharpness} * sin(2 * pi * {lo_frequency} * time)))
