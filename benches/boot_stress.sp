boot_stress: terminal voltages of the bootstrap switches at 1.2 times full scale, wide range
* ==============================================================================
* boot_stress.sp   Bootstrap device voltages under overload
* ==============================================================================

* The supply ramps with EN low, so every boot capacitor starts from the ramp.
* After EN the input sits at +1.2 and then -1.2 times full scale (0.36 V per
* side), three periods each, with the DAC level following its sign so X1
* stays in range. The input swings over 20 ns, in P2 while the input switches
* are off. The post script reads every device of the bootstrap cell
* and prints its largest gate-source, gate-drain or drain-source voltage.

* Nodes inside int1 carry the extraction's flat names (xbap1_gate for
* xbap1.gate), since every configuration simulates int1 from its drawing.

.include spice/ganvar.spice
.include benches/sources.inc
.include benches/core.inc

.param ten   = {8.75*tclk}
.param tstop = {16*tclk}
.param over  = 0.36

* ------------------------------------------------------------------------------
* Input, enable, range and DAC level
* ------------------------------------------------------------------------------

VINP   srcp  vcms  pwl(0 0 0.05u 0 {tramp} {over} {12.7*tclk} {over} {12.7*tclk+20n} {-over})
EINN   srcn  vcms  srcp vcms -1
RINP   srcp  inp   100
RINN   srcn  inn   100

VEN    ens   0     pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
REN    ens   en    50
VRNG   rngs  0     dc 0
RRNG   rngs  range 50
VDSL   dsls  0     pwl(0 0 0.05u 0 {tramp} {vdd} {13.25*tclk} {vdd} {13.25*tclk+1n} 0)
RDSL   dsls  dsel  50

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4
.save v(vdd) v(inp) v(xdut.xint1.bap) v(xdut.p1b) v(xdut.xint1.xbap1_gate)
+ v(xdut.xint1.xbap1_top) v(xdut.xint1.xbap1_bottom) v(xdut.xint1.xbap1_lift)
+ v(xdut.xint1.xbap1_middle) v(xdut.xint1.xbap1_on) v(xdut.xint1.xbap1_ready)
+ v(xdut.xint1.xbap1_hold) v(xdut.xint1.xbap1_hstack) v(xdut.xint1.bbp)
+ v(xdut.p1lb) v(xdut.xint1.xbbp1_gate) v(xdut.xint1.xbbp1_top)
+ v(xdut.xint1.xbbp1_bottom) v(xdut.xint1.xbbp1_lift)
+ v(xdut.xint1.xbbp1_middle) v(xdut.xint1.xbbp1_on) v(xdut.xint1.xbbp1_ready)
+ v(xdut.xint1.xbbp1_hold) v(xdut.xint1.xbbp1_hstack) v(vcm) v(xdut.p2b)
+ v(xdut.xint1.xbbpc_gate) v(xdut.xint1.xbbpc_top) v(xdut.xint1.xbbpc_bottom)
+ v(xdut.xint1.xbbpc_lift) v(xdut.xint1.xbbpc_middle) v(xdut.xint1.xbbpc_on)
+ v(xdut.xint1.xbbpc_ready) v(xdut.xint1.xbbpc_hold)
+ v(xdut.xint1.xbbpc_hstack) v(vrefp) v(xdut.dpb) v(xdut.xint1.xbapp_gate)
+ v(xdut.xint1.xbapp_top) v(xdut.xint1.xbapp_bottom) v(xdut.xint1.xbapp_lift)
+ v(xdut.xint1.xbapp_middle) v(xdut.xint1.xbapp_on) v(xdut.xint1.xbapp_ready)
+ v(xdut.xint1.xbapp_hold) v(xdut.xint1.xbapp_hstack) v(inn) v(xdut.xint1.ban)
+ v(xdut.xint1.xban1_gate) v(xdut.xint1.xban1_top) v(xdut.xint1.xban1_bottom)
+ v(xdut.xint1.xban1_lift) v(xdut.xint1.xban1_middle) v(xdut.xint1.xban1_on)
+ v(xdut.xint1.xban1_ready) v(xdut.xint1.xban1_hold)
+ v(xdut.xint1.xban1_hstack) v(xdut.xint1.bbn) v(xdut.xint1.xbbn1_gate)
+ v(xdut.xint1.xbbn1_top) v(xdut.xint1.xbbn1_bottom) v(xdut.xint1.xbbn1_lift)
+ v(xdut.xint1.xbbn1_middle) v(xdut.xint1.xbbn1_on) v(xdut.xint1.xbbn1_ready)
+ v(xdut.xint1.xbbn1_hold) v(xdut.xint1.xbbn1_hstack) v(xdut.xint1.xbbnc_gate)
+ v(xdut.xint1.xbbnc_top) v(xdut.xint1.xbbnc_bottom) v(xdut.xint1.xbbnc_lift)
+ v(xdut.xint1.xbbnc_middle) v(xdut.xint1.xbbnc_on) v(xdut.xint1.xbbnc_ready)
+ v(xdut.xint1.xbbnc_hold) v(xdut.xint1.xbbnc_hstack) v(xdut.dnb)
+ v(xdut.xint1.xbann_gate) v(xdut.xint1.xbann_top) v(xdut.xint1.xbann_bottom)
+ v(xdut.xint1.xbann_lift) v(xdut.xint1.xbann_middle) v(xdut.xint1.xbann_on)
+ v(xdut.xint1.xbann_ready) v(xdut.xint1.xbann_hold)
+ v(xdut.xint1.xbann_hstack)

* Every source starts at zero on its ramp, so the unpowered state is the
* start of the run and no operating-point search is made.
.tran 0.1n {tstop} uic

.control
run
let vdd = v(vdd)
let bap1_a = v(inp)
let bap1_b = v(xdut.xint1.bap)
let bap1_phb = v(xdut.p1b)
let bap1_gate = v(xdut.xint1.xbap1_gate)
let bap1_top = v(xdut.xint1.xbap1_top)
let bap1_bottom = v(xdut.xint1.xbap1_bottom)
let bap1_lift = v(xdut.xint1.xbap1_lift)
let bap1_middle = v(xdut.xint1.xbap1_middle)
let bap1_on = v(xdut.xint1.xbap1_on)
let bap1_ready = v(xdut.xint1.xbap1_ready)
let bap1_hold = v(xdut.xint1.xbap1_hold)
let bap1_hstack = v(xdut.xint1.xbap1_hstack)
let bbp1_a = v(inp)
let bbp1_b = v(xdut.xint1.bbp)
let bbp1_phb = v(xdut.p1lb)
let bbp1_gate = v(xdut.xint1.xbbp1_gate)
let bbp1_top = v(xdut.xint1.xbbp1_top)
let bbp1_bottom = v(xdut.xint1.xbbp1_bottom)
let bbp1_lift = v(xdut.xint1.xbbp1_lift)
let bbp1_middle = v(xdut.xint1.xbbp1_middle)
let bbp1_on = v(xdut.xint1.xbbp1_on)
let bbp1_ready = v(xdut.xint1.xbbp1_ready)
let bbp1_hold = v(xdut.xint1.xbbp1_hold)
let bbp1_hstack = v(xdut.xint1.xbbp1_hstack)
let bbpc_a = v(vcm)
let bbpc_b = v(xdut.xint1.bbp)
let bbpc_phb = v(xdut.p2b)
let bbpc_gate = v(xdut.xint1.xbbpc_gate)
let bbpc_top = v(xdut.xint1.xbbpc_top)
let bbpc_bottom = v(xdut.xint1.xbbpc_bottom)
let bbpc_lift = v(xdut.xint1.xbbpc_lift)
let bbpc_middle = v(xdut.xint1.xbbpc_middle)
let bbpc_on = v(xdut.xint1.xbbpc_on)
let bbpc_ready = v(xdut.xint1.xbbpc_ready)
let bbpc_hold = v(xdut.xint1.xbbpc_hold)
let bbpc_hstack = v(xdut.xint1.xbbpc_hstack)
let bapp_a = v(vrefp)
let bapp_b = v(xdut.xint1.bap)
let bapp_phb = v(xdut.dpb)
let bapp_gate = v(xdut.xint1.xbapp_gate)
let bapp_top = v(xdut.xint1.xbapp_top)
let bapp_bottom = v(xdut.xint1.xbapp_bottom)
let bapp_lift = v(xdut.xint1.xbapp_lift)
let bapp_middle = v(xdut.xint1.xbapp_middle)
let bapp_on = v(xdut.xint1.xbapp_on)
let bapp_ready = v(xdut.xint1.xbapp_ready)
let bapp_hold = v(xdut.xint1.xbapp_hold)
let bapp_hstack = v(xdut.xint1.xbapp_hstack)
let ban1_a = v(inn)
let ban1_b = v(xdut.xint1.ban)
let ban1_phb = v(xdut.p1b)
let ban1_gate = v(xdut.xint1.xban1_gate)
let ban1_top = v(xdut.xint1.xban1_top)
let ban1_bottom = v(xdut.xint1.xban1_bottom)
let ban1_lift = v(xdut.xint1.xban1_lift)
let ban1_middle = v(xdut.xint1.xban1_middle)
let ban1_on = v(xdut.xint1.xban1_on)
let ban1_ready = v(xdut.xint1.xban1_ready)
let ban1_hold = v(xdut.xint1.xban1_hold)
let ban1_hstack = v(xdut.xint1.xban1_hstack)
let bbn1_a = v(inn)
let bbn1_b = v(xdut.xint1.bbn)
let bbn1_phb = v(xdut.p1lb)
let bbn1_gate = v(xdut.xint1.xbbn1_gate)
let bbn1_top = v(xdut.xint1.xbbn1_top)
let bbn1_bottom = v(xdut.xint1.xbbn1_bottom)
let bbn1_lift = v(xdut.xint1.xbbn1_lift)
let bbn1_middle = v(xdut.xint1.xbbn1_middle)
let bbn1_on = v(xdut.xint1.xbbn1_on)
let bbn1_ready = v(xdut.xint1.xbbn1_ready)
let bbn1_hold = v(xdut.xint1.xbbn1_hold)
let bbn1_hstack = v(xdut.xint1.xbbn1_hstack)
let bbnc_a = v(vcm)
let bbnc_b = v(xdut.xint1.bbn)
let bbnc_phb = v(xdut.p2b)
let bbnc_gate = v(xdut.xint1.xbbnc_gate)
let bbnc_top = v(xdut.xint1.xbbnc_top)
let bbnc_bottom = v(xdut.xint1.xbbnc_bottom)
let bbnc_lift = v(xdut.xint1.xbbnc_lift)
let bbnc_middle = v(xdut.xint1.xbbnc_middle)
let bbnc_on = v(xdut.xint1.xbbnc_on)
let bbnc_ready = v(xdut.xint1.xbbnc_ready)
let bbnc_hold = v(xdut.xint1.xbbnc_hold)
let bbnc_hstack = v(xdut.xint1.xbbnc_hstack)
let bann_a = v(vrefp)
let bann_b = v(xdut.xint1.ban)
let bann_phb = v(xdut.dnb)
let bann_gate = v(xdut.xint1.xbann_gate)
let bann_top = v(xdut.xint1.xbann_top)
let bann_bottom = v(xdut.xint1.xbann_bottom)
let bann_lift = v(xdut.xint1.xbann_lift)
let bann_middle = v(xdut.xint1.xbann_middle)
let bann_on = v(xdut.xint1.xbann_on)
let bann_ready = v(xdut.xint1.xbann_ready)
let bann_hold = v(xdut.xint1.xbann_hold)
let bann_hstack = v(xdut.xint1.xbann_hstack)
set wr_singlescale
set wr_vecnames
wrdata boot_stress.txt vdd bap1_a bap1_b bap1_phb bap1_gate bap1_top
+ bap1_bottom bap1_lift bap1_middle bap1_on bap1_ready bap1_hold bap1_hstack
+ bbp1_a bbp1_b bbp1_phb bbp1_gate bbp1_top bbp1_bottom bbp1_lift bbp1_middle
+ bbp1_on bbp1_ready bbp1_hold bbp1_hstack bbpc_a bbpc_b bbpc_phb bbpc_gate
+ bbpc_top bbpc_bottom bbpc_lift bbpc_middle bbpc_on bbpc_ready bbpc_hold
+ bbpc_hstack bapp_a bapp_b bapp_phb bapp_gate bapp_top bapp_bottom bapp_lift
+ bapp_middle bapp_on bapp_ready bapp_hold bapp_hstack ban1_a ban1_b ban1_phb
+ ban1_gate ban1_top ban1_bottom ban1_lift ban1_middle ban1_on ban1_ready
+ ban1_hold ban1_hstack bbn1_a bbn1_b bbn1_phb bbn1_gate bbn1_top bbn1_bottom
+ bbn1_lift bbn1_middle bbn1_on bbn1_ready bbn1_hold bbn1_hstack bbnc_a bbnc_b
+ bbnc_phb bbnc_gate bbnc_top bbnc_bottom bbnc_lift bbnc_middle bbnc_on
+ bbnc_ready bbnc_hold bbnc_hstack bann_a bann_b bann_phb bann_gate bann_top
+ bann_bottom bann_lift bann_middle bann_on bann_ready bann_hold bann_hstack
.endc
.end
