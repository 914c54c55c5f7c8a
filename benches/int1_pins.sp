* int1_pins: pin currents of the first integrator, low and wide range, DC input
* ==============================================================================
* int1_pins.sp   Charge and peak current per period at each analog pin
* ==============================================================================

* EN is taken at 3 periods, two after the clock starts, and RANGE goes to
* wide at 7 without a reset. The input is 50 mV differential on the low
* range and 200 mV on the wide range, u = +1/3 of full scale on both, and
* the DAC level runs +1, +1, -1 from period 3 on, so X1 stays within 0.1 V
* differential. The periods that are measured run from the middle of one P1
* to the next, three on the low range and two on the wide range, and the one
* that holds the range change is left out.
*
* Each 0 V source sits between a pad node of the bench and the chip's pin, so
* its current is the chip's own pin current, positive into the chip. The
* pad capacitors and source resistors stay outside:
*   i(vpvcm)   VCM pin, int1 with int2 and the summer
*   i(vpvrp)   VREFP pin, int1 alone
*   i(vpvrn)   VREFN pin, int1 alone
*   i(vpinp)   INP pin, int1 with Cff0 of the summer
*   i(vpinn)   INN pin, int1 with Cff0 of the summer
* The core is instanced here rather than through benches/core.inc, so that
* its pins can reach the pads through these sources.

.include spice/ganvar.spice
.include benches/sources.inc

.param ten   = {2.75*tclk}
.param tsw   = {6.75*tclk}
.param tstop = {9.5*tclk + 10n}
.param hlow  = 0.025
.param hwide = 0.1

* ------------------------------------------------------------------------------
* Input, per side
* ------------------------------------------------------------------------------

VINP   srcp  vcms  pwl(0 {hlow} {tsw} {hlow} {tsw+1n} {hwide})
EINN   srcn  vcms  srcp vcms -1
RINP   srcp  inp   100
RINN   srcn  inn   100

* ------------------------------------------------------------------------------
* DAC level, enable and range
* ------------------------------------------------------------------------------

VDSL   dsls  0     pwl(0 0
+      {3.25*tclk} 0     {3.25*tclk+1n} {vdd}
+      {5.25*tclk} {vdd} {5.25*tclk+1n} 0
+      {6.25*tclk} 0     {6.25*tclk+1n} {vdd}
+      {8.25*tclk} {vdd} {8.25*tclk+1n} 0
+      {9.25*tclk} 0     {9.25*tclk+1n} {vdd})
RDSL   dsls  dsel  50

VEN    ens   0     pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
REN    ens   en    50
VRNG   rngs  0     pwl(0 0 0.05u 0 {tramp} {vdd} {tsw} {vdd} {tsw+0.5n} 0)
RRNG   rngs  range 50

* ------------------------------------------------------------------------------
* Core and pin probes
* ------------------------------------------------------------------------------

VPVCM  vcm   vcmc  0
VPVRP  vrefp vrefpc 0
VPVRN  vrefn vrefnc 0
VPINP  inp   inpc  0
VPINN  inn   innc  0

XDUT   vdd 0 inpc innc vcmc vrefpc vrefnc ibias clk en range dout dsel dq ganvar_core
CDOUT  dout  0     50f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Solver settings of the sine benches. The supplies start on their ramps, so
* the run starts from the unpowered circuit without an operating point.
.options method=gear reltol=1e-4 trtol=50 klu itl4=100 vntol=1e-5 rshunt=1e12
.save i(vpvcm) i(vpvrp) i(vpvrn) i(vpinp) i(vpinn)
+     v(vcmc) v(inpc) v(innc) v(xdut.p1) v(xdut.p2) v(range)
.tran 2n {tstop} 0 2n uic

.control
run
rusage time
let i_vcm   = i(vpvcm)
let i_vrefp = i(vpvrp)
let i_vrefn = i(vpvrn)
let i_inp   = i(vpinp)
let i_inn   = i(vpinn)
let v_vcm   = v(vcmc)
let v_inp   = v(inpc)
let v_inn   = v(innc)
let p1      = v(xdut.p1)
let p2      = v(xdut.p2)
let rng     = v(range)
set wr_singlescale
set wr_vecnames
wrdata int1_pins.txt i_vcm i_vrefp i_vrefn i_inp i_inn v_vcm v_inp v_inn p1 p2 rng
.endc
.end
