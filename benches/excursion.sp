* excursion: first-integrator excursions of X1 from VCM on both ranges, for the model
* ==============================================================================
* excursion.sp   First-integrator excursions from VCM, both ranges
* ==============================================================================

* X1 is parked at VCM in P1, so each P2 drives it from VCM to its new value.
* Seven P2s follow EN, each with the input u (in full scales of its range)
* sampled in its P1 and the DAC level y held through its P2:
*
*   P2       1      2      3      4      5      6      7
*   range  wide   wide   low    low    low    low    wide
*   u       0.9    0.9    0.9   -1.0   -0.6   -0.9   -0.9
*   y        -1     +1     +1     +1     +1     -1     -1
*   X1     0.57   0.54   0.51  -0.09  -0.57  -0.54  -0.51   (V differential)
*
* The wide range is fitted on P2 1 (from zero), 2 and 7 (small steps from
* 0.95 and 0.9 of full scale), the low range on P2 3 and 6 beside settle's
* step from zero. P2 4 and 5 only carry X1 across. The largest excursion,
* 0.57 V, lies above the 0.54 V that the model's sweeps reach. The input
* and RANGE move in the middle of a P2, and the DAC level in the middle of
* a P1.

.include spice/ganvar.spice

* EN is taken at the ninth clock edge, as in settle. With EN at the third
* edge the bias had not settled, and P2 1 ended 9 % short at tt.
.param ten   = {8.75*tclk}
.param tstop = {ten + 7.25*tclk + 10n}
.include benches/sources.inc
.include benches/core.inc

.param tr = 1n
.param tp = {ten + 0.5*tclk}
.param fw = 0.6
.param fl = 0.15

VINP   srcp  vcms  pwl(0 0 {ten} 0 {ten+tr} {0.45*fw}
+                  {ten+2*tclk} {0.45*fw} {ten+2*tclk+tr} {0.45*fl}
+                  {ten+3*tclk} {0.45*fl} {ten+3*tclk+tr} {-0.5*fl}
+                  {ten+4*tclk} {-0.5*fl} {ten+4*tclk+tr} {-0.3*fl}
+                  {ten+5*tclk} {-0.3*fl} {ten+5*tclk+tr} {-0.45*fl}
+                  {ten+6*tclk} {-0.45*fl} {ten+6*tclk+tr} {-0.45*fw})
VINN   srcn  vcms  pwl(0 0 {ten} 0 {ten+tr} {-0.45*fw}
+                  {ten+2*tclk} {-0.45*fw} {ten+2*tclk+tr} {-0.45*fl}
+                  {ten+3*tclk} {-0.45*fl} {ten+3*tclk+tr} {0.5*fl}
+                  {ten+4*tclk} {0.5*fl} {ten+4*tclk+tr} {0.3*fl}
+                  {ten+5*tclk} {0.3*fl} {ten+5*tclk+tr} {0.45*fl}
+                  {ten+6*tclk} {0.45*fl} {ten+6*tclk+tr} {0.45*fw})
RINP   srcp  inp   100
RINN   srcn  inn   100
VEN    ens   0     pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
REN    ens   en    50
VRNG   rngs  0     pwl(0 0 {ten+2*tclk} 0 {ten+2*tclk+tr} {vdd}
+                  {ten+6*tclk} {vdd} {ten+6*tclk+tr} 0)
RRNG   rngs  range 50
VDSL   dsls  0     pwl(0 0 {tp+tclk} 0 {tp+tclk+tr} {vdd}
+                  {tp+5*tclk} {vdd} {tp+5*tclk+tr} 0)
RDSL   dsls  dsel  50

* The whole-modulator solver settings of mod.inc. Against settle's (0.5 ns
* steps, default truncation tolerance) the fits moved by at most 2.6 % and
* the settling times by at most 0.33 ns at tt and ss_cold, for half the CPU
* time.
.options method=gear reltol=1e-4 trtol=50 klu itl4=100 vntol=1e-5 rshunt=1e12
.save v(xdut.x1p) v(xdut.x1n) v(xdut.p2)
.tran 2n {tstop} 0 2n

.control
run
rusage time
let vout = v(xdut.x1p) - v(xdut.x1n)
let p2   = v(xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata excursion.txt vout p2
.endc
.end
