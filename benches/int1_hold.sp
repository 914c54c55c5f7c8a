* int1_hold: first-integrator charge loss while X1 is parked, at three levels of x1
* ==============================================================================
* int1_hold.sp   First-integrator charge loss against x1
* ==============================================================================

* Wide range, three segments after a reset each. One period sets x1 to
* +0.9, 0 or -0.9 of full scale (u = -0.8, 0 or -1 against y = -1, +1, ...),
* then four periods hold it with u = y, so the ends of P2 drift only by the
* charge the summing node loses while it floats in P1 (offset and ratio
* error add the same drift at every level).
*   segment   set (u, y)      hold (u, y)
*   +0.9      (+0.8, -1)      (+1, +1)
*    0        ( 0,  +1),(0,-1)(+1, +1)
*   -0.9      (-0.8, +1)      (-1, -1)

.include spice/ganvar.spice
.include benches/sources.inc
.include benches/core.inc

.param h     = 0.3
.param tstop = {27*tclk + 10n}

* ------------------------------------------------------------------------------
* Input, per side
* ------------------------------------------------------------------------------

VINP   srcp  vcms  pwl(0 {0.8*h}
+      {9.75*tclk}  {0.8*h}  {9.75*tclk+1n}  {h}
+      {13.75*tclk} {h}      {13.75*tclk+1n} 0
+      {16.75*tclk} 0        {16.75*tclk+1n} {h}
+      {21.75*tclk} {h}      {21.75*tclk+1n} {-0.8*h}
+      {22.75*tclk} {-0.8*h} {22.75*tclk+1n} {-h})
EINN   srcn  vcms  srcp vcms -1
RINP   srcp  inp   100
RINN   srcn  inn   100

* ------------------------------------------------------------------------------
* DAC level, enable and range
* ------------------------------------------------------------------------------

* segments start at 9, 15 and 22 periods, each after a period of reset
VDSL   dsls  0     pwl(0 0
+      {10.25*tclk} 0     {10.25*tclk+1n} {vdd}
+      {16.25*tclk} {vdd} {16.25*tclk+1n} 0
+      {17.25*tclk} 0     {17.25*tclk+1n} {vdd}
+      {23.25*tclk} {vdd} {23.25*tclk+1n} 0)
RDSL   dsls  dsel  50

VEN    ens   0     pwl(0 0
+      {8.75*tclk}  0     {8.75*tclk+0.5n}  {vdd}
+      {13.75*tclk} {vdd} {13.75*tclk+0.5n} 0
+      {14.75*tclk} 0     {14.75*tclk+0.5n} {vdd}
+      {20.75*tclk} {vdd} {20.75*tclk+0.5n} 0
+      {21.75*tclk} 0     {21.75*tclk+0.5n} {vdd})
REN    ens   en    50
VRNG   rngs  0     dc 0
RRNG   rngs  range 50

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4
.save v(xdut.x1p) v(xdut.x1n) v(xdut.p2)
.tran 1n {tstop}

.control
run
let x1 = v(xdut.x1p) - v(xdut.x1n)
let p2 = v(xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata int1_hold.txt x1 p2
.endc
.end
