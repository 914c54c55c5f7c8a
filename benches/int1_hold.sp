* int1_hold: first-integrator steps after reset, the first against the later ones
* ==============================================================================
* int1_hold.sp   First-integrator steps after reset
* ==============================================================================

* Wide range. EN is first taken at 9 periods for a single period with
* u = +1 against y = +1, which carries no charge, so X1 at the end of that
* P2 is the level that SVMA1's offset sets as it turns on. A reset of two
* periods follows, and the first step of the run below is counted from that
* level, so it holds no offset.
*
* EN is taken again at 12 periods, and the periods after it alternate
* u = +0.6 against y = +1 and u = -0.6 against y = -1, so X1 steps by
* -0.12 V and back by +0.12 V differential and stays near zero, where the
* gain does not change from step to step. The first step must match the
* later ones of its sign. The input changes in the P2 ahead of its period
* and the DAC level in its P1.
*
* From P2 number 7 after EN (the first is number 0), X1 is taken to the
* levels of the leak fit and held at each by the same pairs of opposite
* steps, so each pair nets the charge lost in two periods. The fit takes
* the pairs that start at P2 2, 4, 9, 10, 15 and 16. A pair that starts
* right after a move to a new level is left out, because X1 is still
* settling at the end of that P2 (0.4 mV/ns 1 ns before the fall at
* ss_cold).
*
*   P2         u                y          X1 after (V)
*   7          +0.767           -1         +0.41
*   8 to 11    -0.6, +0.6 ...   -1, +1 ... +0.53, +0.41 ...
*   12, 13     -0.567           +1         -0.06, -0.53
*   14 to 17   -0.6, +0.6 ...   -1, +1 ... -0.41, -0.53 ...

.include spice/ganvar.spice
.include benches/sources.inc
.include benches/core.inc

.param h     = 0.18
.param hup   = 0.23
.param hdn   = -0.17
.param hzero = 0.3
.param ten   = {8.75*tclk}
.param tmain = {11.75*tclk}
.param tstop = {30*tclk + 10n}

* ------------------------------------------------------------------------------
* Input, per side
* ------------------------------------------------------------------------------

VINP   srcp  vcms  pwl(0 {hzero} {10.75*tclk} {hzero} {10.75*tclk+1n} {h}
+      {12.75*tclk}  {h}  {12.75*tclk+1n}  {-h} {13.75*tclk} {-h} {13.75*tclk+1n} {h}
+      {14.75*tclk} {h}  {14.75*tclk+1n} {-h} {15.75*tclk} {-h} {15.75*tclk+1n} {h}
+      {16.75*tclk} {h}  {16.75*tclk+1n} {-h} {17.75*tclk} {-h} {17.75*tclk+1n} {h}
+      {18.75*tclk} {h}  {18.75*tclk+1n} {hup} {19.75*tclk} {hup} {19.75*tclk+1n} {-h}
+      {20.75*tclk} {-h} {20.75*tclk+1n} {h}   {21.75*tclk} {h}   {21.75*tclk+1n} {-h}
+      {22.75*tclk} {-h} {22.75*tclk+1n} {h}   {23.75*tclk} {h}   {23.75*tclk+1n} {hdn}
+      {25.75*tclk} {hdn} {25.75*tclk+1n} {-h} {26.75*tclk} {-h}  {26.75*tclk+1n} {h}
+      {27.75*tclk} {h}  {27.75*tclk+1n} {-h}  {28.75*tclk} {-h}  {28.75*tclk+1n} {h})
EINN   srcn  vcms  srcp vcms -1
RINP   srcp  inp   100
RINN   srcn  inn   100

* ------------------------------------------------------------------------------
* DAC level, enable and range
* ------------------------------------------------------------------------------

VDSL   dsls  0     pwl(0 {vdd}
+      {13.25*tclk} {vdd} {13.25*tclk+1n} 0     {14.25*tclk} 0     {14.25*tclk+1n} {vdd}
+      {15.25*tclk} {vdd} {15.25*tclk+1n} 0     {16.25*tclk} 0     {16.25*tclk+1n} {vdd}
+      {17.25*tclk} {vdd} {17.25*tclk+1n} 0     {18.25*tclk} 0     {18.25*tclk+1n} {vdd}
+      {19.25*tclk} {vdd} {19.25*tclk+1n} 0     {21.25*tclk} 0     {21.25*tclk+1n} {vdd}
+      {22.25*tclk} {vdd} {22.25*tclk+1n} 0     {23.25*tclk} 0     {23.25*tclk+1n} {vdd}
+      {26.25*tclk} {vdd} {26.25*tclk+1n} 0     {27.25*tclk} 0     {27.25*tclk+1n} {vdd}
+      {28.25*tclk} {vdd} {28.25*tclk+1n} 0     {29.25*tclk} 0     {29.25*tclk+1n} {vdd})
RDSL   dsls  dsel  50
VEN    ens   0     pwl(0 0 {ten} 0 {ten+0.5n} {vdd}
+      {ten+tclk} {vdd} {ten+tclk+0.5n} 0 {tmain} 0 {tmain+0.5n} {vdd})
REN    ens   en    50
VRNG   rngs  0     dc 0
RRNG   rngs  range 50

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Solver settings of the whole-modulator benches. Against 0.5 ns steps at
* the default truncation tolerance they take 0.43 of the CPU time and move
* the first step by 0.02 % and the leak by 0.2 %.
.options method=gear reltol=1e-4 trtol=50 klu itl4=100 vntol=1e-5 rshunt=1e12
.save v(xdut.x1p) v(xdut.x1n) v(xdut.p2)

* Every source starts at 0 V on its ramp, so the zero state at t = 0 is the
* operating point.
.tran 2n {tstop} 0 2n uic

.control
set num_threads=1
run
rusage time
let x1 = v(xdut.x1p) - v(xdut.x1n)
let p2 = v(xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata int1_hold.txt x1 p2
.endc
.end
