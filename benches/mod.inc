* ==============================================================================
* mod.inc   Whole-modulator testbench body, shared by both ranges
* ==============================================================================

* The including deck sets range_v and amp (differential peak of the input
* sine in volts). EN is taken at 9 periods and 256 periods follow.

.param ten   = {8.75*tclk}
.param tstop = {266*tclk + 20n}
.include benches/sources.inc

* ------------------------------------------------------------------------------
* Input, 20 kHz sine through 100 ohm per side
* ------------------------------------------------------------------------------

VINP   srcp  vcms  sin(0 {amp/2} 20k 0 0 10)
VINN   srcn  vcms  sin(0 {amp/2} 20k 0 0 190)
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

* Gear at reltol = 1e-4 with a truncation tolerance of 50. The default of 7,
* with steps of at most 0.5 ns, took about 35 CPU minutes a run on the
* schematic and gave the same bitstream, bit for bit, over 41 periods at tt.
* Trapezoidal steps and a reltol of 5e-4 both stopped the low range with a
* time step too small at node vcm as P2 ended.
.options method=gear reltol=1e-4 trtol=50 klu itl4=100 vntol=1e-5 rshunt=1e12
.save v(dout) v(xdut.xcore.p1e) v(srcp) v(srcn) i(vvdd)
+     v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
.tran 2n {tstop} 0 2n

.control
run
rusage time
let dout = v(dout)
let p1e  = v(xdut.xcore.p1e)
let uin  = v(srcp) - v(srcn)
let idd  = -i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata mod.txt dout p1e uin idd
let x1d  = v(xdut.xcore.x1p) - v(xdut.xcore.x1n)
let x2d  = v(xdut.xcore.x2p) - v(xdut.xcore.x2n)
let x1pk = vecmax(abs(x1d))
let x2pk = vecmax(abs(x2d))
echo "x1_peak_v = $&x1pk"
echo "x2_peak_v = $&x2pk"
.endc
