* ==============================================================================
* dc.inc   Whole modulator with a DC input, shared by both ranges
* ==============================================================================

* The including deck sets range_v, vin (differential input in volts) and
* periods. EN is taken at 9 periods, as in the sine benches.

.param ten   = {8.75*tclk}
.param tstop = {(periods + 10)*tclk + 20n}
.include benches/sources.inc

* ------------------------------------------------------------------------------
* Input, DC through 100 ohm per side
* ------------------------------------------------------------------------------

VINP   srcp  vcms  dc {vin/2}
VINN   srcn  vcms  dc {-vin/2}
RINP   srcp  inp   100
RINN   srcn  inn   100

* ------------------------------------------------------------------------------
* Enable, range, modulator and load
* ------------------------------------------------------------------------------

VEN    ens   0     pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
REN    ens   en    50
VRNG   rngs  0     pwl(0 0 0.05u 0 {tramp} {range_v})
RRNG   rngs  range 50

XDUT   vdd 0 inp inn vcm vrefp vrefn ibias clk en range dout ganvar
CDOUT  dout  0     50f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Solver settings of the sine benches
.options method=gear reltol=1e-4 trtol=50 klu itl4=100 vntol=1e-5 rshunt=1e12
.save v(dout) v(xdut.xcore.p1e) v(srcp) v(srcn)
.tran 2n {tstop} 0 2n

.control
run
rusage time
let dout = v(dout)
let p1e  = v(xdut.xcore.p1e)
let uin  = v(srcp) - v(srcn)
set wr_singlescale
set wr_vecnames
wrdata dc.txt dout p1e uin
.endc
