summer_reset: comparator inputs at the end of the summer reset, both ranges
* ==============================================================================
* summer_reset.sp   Summer reset of QP and QN on both ranges
* ==============================================================================

* The loop is opened at DSEL and the same six periods run on each range, so
* the summer's inputs reach the largest values that the loop gives. With
* u = +/-0.8 of full scale against the DAC levels below, X1 moves from VCM
* to 0.9 of full scale in every other P2 and v reaches 2.8 units before a
* reset, about 0.13 V differential at the comparator on the wide range and
* 0.09 to 0.10 V on the low range.
*
*   Period   u       y     X1 after   v at the decision
*   0        +0.8    -1    +0.9       +0.8
*   1        -0.8    +1     0         +2.8
*   2        -0.8    +1    -0.9       +1.0
*   3        +0.8    -1     0         -1.0
*   4        +0.8    -1    +0.9       +0.8
*   5        -0.8    +1     0         +2.8
*
* The wide range runs from EN taken at 9 periods, the low range from EN taken
* again at 17, after a reset in which RANGE changes. The input changes in the
* P2 ahead of its period and the DAC level in its P1.
*
* QP - QN is read as each reset by SR begins and ends, and the bottom plates
* of Cff0 as each return to VCM by PK2 begins and ends: the wide-range plates
* in the wide run and the low-range part in the low run.

.include spice/ganvar.spice
.include benches/sources.inc
.include benches/core.inc

.param uw    = 0.24
.param ul    = 0.06
.param tstop = {23*tclk + 10n}

* ------------------------------------------------------------------------------
* Input, per side
* ------------------------------------------------------------------------------

VINP   srcp  vcms  pwl(0 0
+      {8.75*tclk}  0     {8.75*tclk+1n}  {uw}  {9.75*tclk}  {uw}  {9.75*tclk+1n}  {-uw}
+      {11.75*tclk} {-uw} {11.75*tclk+1n} {uw}  {13.75*tclk} {uw}  {13.75*tclk+1n} {-uw}
+      {14.75*tclk} {-uw} {14.75*tclk+1n} 0
+      {16.75*tclk} 0     {16.75*tclk+1n} {ul}  {17.75*tclk} {ul}  {17.75*tclk+1n} {-ul}
+      {19.75*tclk} {-ul} {19.75*tclk+1n} {ul}  {21.75*tclk} {ul}  {21.75*tclk+1n} {-ul})
EINN   srcn  vcms  srcp vcms -1
RINP   srcp  inp   100
RINN   srcn  inn   100

* ------------------------------------------------------------------------------
* DAC level, enable and range
* ------------------------------------------------------------------------------

VDSL   dsls  0     pwl(0 0
+      {10.25*tclk} 0     {10.25*tclk+1n} {vdd} {12.25*tclk} {vdd} {12.25*tclk+1n} 0
+      {14.25*tclk} 0     {14.25*tclk+1n} {vdd} {15.25*tclk} {vdd} {15.25*tclk+1n} 0
+      {18.25*tclk} 0     {18.25*tclk+1n} {vdd} {20.25*tclk} {vdd} {20.25*tclk+1n} 0
+      {22.25*tclk} 0     {22.25*tclk+1n} {vdd})
RDSL   dsls  dsel  50
VEN    ens   0     pwl(0 0 {8.75*tclk} 0 {8.75*tclk+0.5n} {vdd}
+      {14.75*tclk} {vdd} {14.75*tclk+0.5n} 0 {16.75*tclk} 0 {16.75*tclk+0.5n} {vdd})
REN    ens   en    50
VRNG   rngs  0     pwl(0 0 {15.25*tclk} 0 {15.25*tclk+0.5n} {vdd})
RRNG   rngs  range 50

.options method=gear reltol=1e-4 trtol=50 klu itl4=100 vntol=1e-5 rshunt=1e12
.save v(xdut.qp) v(xdut.qn) v(xdut.sr) v(xdut.pk2)
.save v(xdut.xsum.b0p) v(xdut.xsum.b0n) v(xdut.xsum.b0lp) v(xdut.xsum.b0ln)

* Every source, the bias current too, starts at zero on its ramp, so the
* unpowered state is the start of the run and no operating-point search is
* made.
.tran 2n {tstop} 0 2n uic

.control
run
rusage time
let vq  = v(xdut.qp) - v(xdut.qn)
let sr  = v(xdut.sr)
let pk2 = v(xdut.pk2)
let b0  = v(xdut.xsum.b0p) - v(xdut.xsum.b0n)
let b0l = v(xdut.xsum.b0lp) - v(xdut.xsum.b0ln)
set wr_singlescale
set wr_vecnames
wrdata summer_reset.txt vq sr pk2 b0 b0l
.endc
.end
