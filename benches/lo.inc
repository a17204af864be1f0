* ============================================================================
* lo.inc : 900 MHz four-phase LO for the transient benches
* ============================================================================

* LOIP, LOQP, LOIN and LOQN are high in that order, one a quarter period
* after the other. Each pulse is the product of two tanh-shaped square
* waves, so it has no breakpoints and ngspice does not restart its step at
* every edge. Divided by its own peak, each phase runs rail to rail, and
* it stays under 0.25 % of VDD while off.
*
* lo_sharpness  3.9 gives 98 ps from 10 % to 90 %
* lo_window     rising and falling sine zeros 0.2189 of a period apart
*               give 22.0 % (244 ps) at half swing, so adjacent phases
*               leave 33 ps between their half-swing crossings
.param lo_frequency = 900meg
.param lo_sharpness = 3.9
.param lo_window    = 0.2189
.param lo_circle    = 6.283185307179586
.param lo_half      = {lo_circle / 2 * lo_window}
.param lo_edge      = {tanh(lo_sharpness * sin(lo_half))}
.param lo_peak      = {0.25 * (1 + lo_edge) * (1 + lo_edge)}

* LOIP is centred where sin(2 pi f t) peaks, so a sine source that starts
* on a whole LO period puts its peak in LOIP's high quarter.
BLOIP    loip_src 0 v = {vdd / lo_peak / 4}
+        * (1 + tanh({lo_sharpness} * sin(2 * pi * {lo_frequency} * time - ({lo_circle / 4 - lo_half}))))
+        * (1 + tanh({lo_sharpness} * sin({lo_circle / 4 + lo_half} - 2 * pi * {lo_frequency} * time)))
BLOQP    loqp_src 0 v = {vdd / lo_peak / 4}
+        * (1 + tanh({lo_sharpness} * sin(2 * pi * {lo_frequency} * time - ({lo_circle / 2 - lo_half}))))
+        * (1 + tanh({lo_sharpness} * sin({lo_circle / 2 + lo_half} - 2 * pi * {lo_frequency} * time)))
BLOIN    loin_src 0 v = {vdd / lo_peak / 4}
+        * (1 + tanh({lo_sharpness} * sin(2 * pi * {lo_frequency} * time - ({lo_circle * 3 / 4 - lo_half}))))
+        * (1 + tanh({lo_sharpness} * sin({lo_circle * 3 / 4 + lo_half} - 2 * pi * {lo_frequency} * time)))
BLOQN    loqn_src 0 v = {vdd / lo_peak / 4}
+        * (1 + tanh({lo_sharpness} * sin(2 * pi * {lo_frequency} * time - ({lo_circle - lo_half}))))
+        * (1 + tanh({lo_sharpness} * sin({lo_circle + lo_half} - 2 * pi * {lo_frequency} * time)))
