* agree: whole modulator, wide range, -6 dBFS sine, 1.2 times full scale, recovery
* ==============================================================================
* agree.sp   Whole modulator for the model agreement and overload
* ==============================================================================

* EN is taken at 4 periods. 64 periods of a 20 kHz sine at -6 dBFS follow,
* then 16 periods at 1.2 times full scale (0.72 V differential), which
* saturate both integrators, and 24 periods of the sine again for the
* recovery. Each change is a 2 ns ramp in the clock-low half, so no sample
* sees it.

.include spice/ganvar.spice
.include benches/sources.inc

.param ten      = {3.75*tclk}
.param tover    = {ten + 64*tclk}
.param tback    = {tover + 16*tclk}
.param tstop    = {tback + 24.25*tclk + 20n}
.param amp      = 0.3
.param overload = 0.72

* ------------------------------------------------------------------------------
* Input through 100 ohm per side
* ------------------------------------------------------------------------------

BINP   srcp  vcms  v='0.5*(amp*sin(2*pi*20e3*(time-ten))*(1-min(max((time-tover)/2n,0),1)+min(max((time-tback)/2n,0),1))
+             + overload*(min(max((time-tover)/2n,0),1)-min(max((time-tback)/2n,0),1)))'
EINN   srcn  vcms  srcp vcms -1
RINP   srcp  inp   100
RINN   srcn  inn   100

* ------------------------------------------------------------------------------
* Enable, range, modulator and load
* ------------------------------------------------------------------------------

VEN    ens   0     pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
REN    ens   en    50
VRNG   rngs  0     dc 0
RRNG   rngs  range 50

XDUT   vdd 0 inp inn vcm vrefp vrefn ibias clk en range dout ganvar
CDOUT  dout  0     50f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Solver settings of the whole-modulator benches
.options method=gear reltol=1e-4 trtol=50 klu itl4=100 vntol=1e-5 rshunt=1e12
.save v(dout) v(xdut.xcore.p1e) v(xdut.xcore.p2) v(srcp) v(srcn)
+     v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
.tran 2n {tstop} 0 2n

.control
set num_threads=1
run
rusage time
let dout = v(dout)
let p1e  = v(xdut.xcore.p1e)
let p2   = v(xdut.xcore.p2)
let uin  = v(srcp) - v(srcn)
let x1   = v(xdut.xcore.x1p) - v(xdut.xcore.x1n)
let x2   = v(xdut.xcore.x2p) - v(xdut.xcore.x2n)
set wr_singlescale
set wr_vecnames
wrdata agree.txt dout p1e p2 uin x1 x2
.endc
.end
