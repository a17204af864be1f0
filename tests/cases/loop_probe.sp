* loop_probe : one-pole transconductor with a loaded divider, known loop gain
* ============================================================================
* loop_probe.sp : test circuit for the double-injection probe
* ============================================================================
* The loop is broken between the transconductor's output (a) and the divider
* (b) with the same probe as benches/stability.sp. The return ratio of Gamp
* is known in closed form, so the test can compare the two.

.param gm=10m ro=100k co=10p rf=30k rg=10k cin=2p
Gamp     a 0 inm 0 {gm}
Ro       a 0 {ro}
Co       a 0 {co}
Rf       b inm {rf}
Rg       inm 0 {rg}
Cin      inm 0 {cin}

* probe
VA       a x 0
VI       y x dc 0 ac {vi}
II       0 y dc 0 ac {ii}
VB       y b 0
.param vi=1 ii=0

.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 1g
let fb = v(y)
let drv = v(x)
wrdata loop_probe_v.txt fb drv
alterparam vi=0
alterparam ii=1
reset
ac dec 10 1k 1g
let fb = i(vb)
let drv = i(va)
wrdata loop_probe_i.txt fb drv
.endc
.end
