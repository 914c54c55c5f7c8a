settle_steps: first integrator stepped up from zero and back, low range, alternating full scale
* ==============================================================================
* settle_steps.sp   First-integrator settling in steady alternation, low range
* ==============================================================================

* Eight P2s follow EN. The even ones integrate +FS (0.15 V) against the DAC
* at -FS, so X1 steps from zero by a full DAC step (0.6 V differential), and
* the odd ones integrate -FS against +FS, which takes X1 back to zero. The
* steps up from zero after the first one find the amplifier, the second
* integrator and the summer as the running loop leaves them, where settle
* finds them reset. The input changes in the P2 ahead of its period and the
* DAC level in its P1.

.include spice/ganvar.spice
.include benches/sources.inc
.include benches/core.inc

.param u     = 0.075
.param ten   = {8.75*tclk}
.param tstop = {17*tclk + 10n}

VINP   srcp  vcms  pwl(0 {u}
+      {9.75*tclk}  {u}  {9.75*tclk+1n}  {-u} {10.75*tclk} {-u} {10.75*tclk+1n} {u}
+      {11.75*tclk} {u}  {11.75*tclk+1n} {-u} {12.75*tclk} {-u} {12.75*tclk+1n} {u}
+      {13.75*tclk} {u}  {13.75*tclk+1n} {-u} {14.75*tclk} {-u} {14.75*tclk+1n} {u}
+      {15.75*tclk} {u}  {15.75*tclk+1n} {-u})
EINN   srcn  vcms  srcp vcms -1
RINP   srcp  inp   100
RINN   srcn  inn   100
VEN    ens   0     pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
REN    ens   en    50
VRNG   rngs  0     pwl(0 0 0.05u 0 {tramp} {vdd})
RRNG   rngs  range 50
VDSL   dsls  0     pwl(0 0
+      {10.25*tclk} 0     {10.25*tclk+1n} {vdd} {11.25*tclk} {vdd} {11.25*tclk+1n} 0
+      {12.25*tclk} 0     {12.25*tclk+1n} {vdd} {13.25*tclk} {vdd} {13.25*tclk+1n} 0
+      {14.25*tclk} 0     {14.25*tclk+1n} {vdd} {15.25*tclk} {vdd} {15.25*tclk+1n} 0
+      {16.25*tclk} 0     {16.25*tclk+1n} {vdd})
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
rusage time
let vout = v(xdut.x1p) - v(xdut.x1n)
let p2   = v(xdut.p2)
set wr_singlescale
set wr_vecnames
let vsum = v(xdut.xint1.sump) - v(xdut.xint1.sumn)
wrdata settle_steps.txt vout p2 vsum
.endc
.end
