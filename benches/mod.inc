* ==============================================================================
* mod.inc   Whole-modulator testbench body, shared by both ranges
* ==============================================================================

* The including deck sets range_v, amp (differential peak of the input sine
* in volts) and periods. EN is taken at 9 periods and the periods follow.

.param ten   = {8.75*tclk}
.param tstop = {ten + (periods + 1.25)*tclk + 20n}
.csparam tstop = {tstop}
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

* A deck that sets quarters runs the transient in four parts and prints
* its progress after each.
.control
if $?quarters
  let part = 1
  let mark = tstop/4
  stop when time > $&mark
  run
  while part < 4
    delete all
    echo "progress: $&part of 4 quarters simulated"
    let part = part + 1
    let mark = part*tstop/4
    stop when time > $&mark
    resume
  end
else
  run
end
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
