* int1_dc: first-integrator offset and low-to-wide input charge ratio
* ==============================================================================
* int1_dc.sp   First-integrator steps, offset and range ratio
* ==============================================================================

* Five periods on the low range, a reset, then five on the wide range, each
* with a chosen DC input u and DAC level y (in full-scale units):
*   period   0    1    2    3    4
*   u        0    0    0   +1   -1
*   y       +1   -1   +1   +1   -1
* Period 0 only leaves the reset. The input changes in the P2 ahead of its
* period and the DAC level in its P1, so neither moves while it is used.

.include spice/ganvar.spice
.include benches/sources.inc
.include benches/core.inc

.param ten   = {8.75*tclk}
.param tstop = {21*tclk + 10n}
.param hlow  = 0.075
.param hwide = 0.3

* ------------------------------------------------------------------------------
* Input steps, per side
* ------------------------------------------------------------------------------

VINP   srcp  vcms  pwl(0 0
+      {11.75*tclk} 0       {11.75*tclk+1n} {hlow}
+      {12.75*tclk} {hlow}  {12.75*tclk+1n} {-hlow}
+      {13.75*tclk} {-hlow} {13.75*tclk+1n} 0
+      {18.75*tclk} 0       {18.75*tclk+1n} {hwide}
+      {19.75*tclk} {hwide} {19.75*tclk+1n} {-hwide}
+      {20.75*tclk} {-hwide} {20.75*tclk+1n} 0)
EINN   srcn  vcms  srcp vcms -1
RINP   srcp  inp   100
RINN   srcn  inn   100

* ------------------------------------------------------------------------------
* DAC level, enable and range
* ------------------------------------------------------------------------------

VDSL   dsls  0     pwl(0 0
+      {9.25*tclk}  0     {9.25*tclk+1n}  {vdd}
+      {10.25*tclk} {vdd} {10.25*tclk+1n} 0
+      {11.25*tclk} 0     {11.25*tclk+1n} {vdd}
+      {13.25*tclk} {vdd} {13.25*tclk+1n} 0
+      {16.25*tclk} 0     {16.25*tclk+1n} {vdd}
+      {17.25*tclk} {vdd} {17.25*tclk+1n} 0
+      {18.25*tclk} 0     {18.25*tclk+1n} {vdd}
+      {20.25*tclk} {vdd} {20.25*tclk+1n} 0)
RDSL   dsls  dsel  50

VEN    ens   0     pwl(0 0 {ten} 0 {ten+0.5n} {vdd}
+      {13.75*tclk} {vdd} {13.75*tclk+0.5n} 0
+      {15.75*tclk} 0     {15.75*tclk+0.5n} {vdd})
REN    ens   en    50
VRNG   rngs  0     pwl(0 0 0.05u 0 {tramp} {vdd}
+      {14.75*tclk} {vdd} {14.75*tclk+0.5n} 0)
RRNG   rngs  range 50

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Solver settings of the whole-modulator benches. Against 1 ns steps at the
* default truncation tolerance they halve the run and move the offset by
* under 5 uV and the ratio by under 0.003 %.
.options method=gear reltol=1e-4 trtol=50 klu itl4=100 vntol=1e-5 rshunt=1e12
.save v(xdut.x1p) v(xdut.x1n) v(xdut.p2)
.tran 2n {tstop} 0 2n

.control
set num_threads=1
run
rusage time
let x1 = v(xdut.x1p) - v(xdut.x1n)
let p2 = v(xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata int1_dc.txt x1 p2
.endc
.end
