* settle: first integrator step, low range, full-scale input against the opposite DAC level
* ==============================================================================
* settle.sp   First-integrator settling on the low range
* ==============================================================================

* The first P2 after reset integrates +FS (0.15 V) with the DAC held at -FS,
* so X1 steps from zero by one full DAC step (0.6 V differential) and must
* settle to 0.1 % of its own final value. Timed from the rise of P2. The
* step must also carry the whole sampled charge, so the summing nodes are
* saved to account for the part that finite gain leaves on the array.

.include spice/ganvar.spice
.include benches/sources.inc
.include benches/core.inc

.param ten   = {8.75*tclk}
.param tstop = {10*tclk + 10n}

VINP   srcp  vcms  dc 0.075
VINN   srcn  vcms  dc -0.075
RINP   srcp  inp   100
RINN   srcn  inn   100
VEN    ens   0     pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
REN    ens   en    50
VRNG   rngs  0     pwl(0 0 0.05u 0 {tramp} {vdd})
RRNG   rngs  range 50
VDSL   dsls  0     dc 0
RDSL   dsls  dsel  50

.options method=gear reltol=1e-4
.save v(xdut.x1p) v(xdut.x1n) v(xdut.p2)
.save v(xdut.xint1.sump) v(xdut.xint1.sumn)

* Every source, the bias current too, starts at zero on its ramp, so the
* unpowered state is the start of the run and no operating-point search is
* made.
.tran 0.5n {tstop} uic

.control
run
rusage totime
let vout = v(xdut.x1p) - v(xdut.x1n)
let p2   = v(xdut.p2)
set wr_singlescale
set wr_vecnames
let vsum = v(xdut.xint1.sump) - v(xdut.xint1.sumn)
wrdata settle.txt vout p2 vsum
.endc
.end
