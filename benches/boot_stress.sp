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

.include spice/ganvar.spice
.include benches/sources.inc
.include benches/core.inc

.param ten   = {8.75*tclk}
.param tstop = {16*tclk}
.param over  = 0.36

* ------------------------------------------------------------------------------
* Input, enable, range and DAC level
* ------------------------------------------------------------------------------

VINP   srcp  vcms  pwl(0 {over} {12.7*tclk} {over} {12.7*tclk+20n} {-over})
EINN   srcn  vcms  srcp vcms -1
RINP   srcp  inp   100
RINN   srcn  inn   100

VEN    ens   0     pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
REN    ens   en    50
VRNG   rngs  0     dc 0
RRNG   rngs  range 50
VDSL   dsls  0     pwl(0 {vdd} {13.25*tclk} {vdd} {13.25*tclk+1n} 0)
RDSL   dsls  dsel  50

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4
.save v(vdd) v(inp) v(xdut.xint1.bap) v(xdut.p1b) v(xdut.xint1.xbap1.gate)
+ v(xdut.xint1.xbap1.top) v(xdut.xint1.xbap1.bottom) v(xdut.xint1.xbap1.lift)
+ v(xdut.xint1.xbap1.middle) v(xdut.xint1.xbap1.on) v(xdut.xint1.xbap1.ready)
+ v(xdut.xint1.xbap1.hold) v(xdut.xint1.xbap1.hstack) v(xdut.xint1.bbp)
+ v(xdut.p1lb) v(xdut.xint1.xbbp1.gate) v(xdut.xint1.xbbp1.top)
+ v(xdut.xint1.xbbp1.bottom) v(xdut.xint1.xbbp1.lift)
+ v(xdut.xint1.xbbp1.middle) v(xdut.xint1.xbbp1.on) v(xdut.xint1.xbbp1.ready)
+ v(xdut.xint1.xbbp1.hold) v(xdut.xint1.xbbp1.hstack) v(vcm) v(xdut.p2b)
+ v(xdut.xint1.xbbpc.gate) v(xdut.xint1.xbbpc.top) v(xdut.xint1.xbbpc.bottom)
+ v(xdut.xint1.xbbpc.lift) v(xdut.xint1.xbbpc.middle) v(xdut.xint1.xbbpc.on)
+ v(xdut.xint1.xbbpc.ready) v(xdut.xint1.xbbpc.hold)
+ v(xdut.xint1.xbbpc.hstack) v(vrefp) v(xdut.dpb) v(xdut.xint1.xbapp.gate)
+ v(xdut.xint1.xbapp.top) v(xdut.xint1.xbapp.bottom) v(xdut.xint1.xbapp.lift)
+ v(xdut.xint1.xbapp.middle) v(xdut.xint1.xbapp.on) v(xdut.xint1.xbapp.ready)
+ v(xdut.xint1.xbapp.hold) v(xdut.xint1.xbapp.hstack) v(inn) v(xdut.xint1.ban)
+ v(xdut.xint1.xban1.gate) v(xdut.xint1.xban1.top) v(xdut.xint1.xban1.bottom)
+ v(xdut.xint1.xban1.lift) v(xdut.xint1.xban1.middle) v(xdut.xint1.xban1.on)
+ v(xdut.xint1.xban1.ready) v(xdut.xint1.xban1.hold)
+ v(xdut.xint1.xban1.hstack) v(xdut.xint1.bbn) v(xdut.xint1.xbbn1.gate)
+ v(xdut.xint1.xbbn1.top) v(xdut.xint1.xbbn1.bottom) v(xdut.xint1.xbbn1.lift)
+ v(xdut.xint1.xbbn1.middle) v(xdut.xint1.xbbn1.on) v(xdut.xint1.xbbn1.ready)
+ v(xdut.xint1.xbbn1.hold) v(xdut.xint1.xbbn1.hstack) v(xdut.xint1.xbbnc.gate)
+ v(xdut.xint1.xbbnc.top) v(xdut.xint1.xbbnc.bottom) v(xdut.xint1.xbbnc.lift)
+ v(xdut.xint1.xbbnc.middle) v(xdut.xint1.xbbnc.on) v(xdut.xint1.xbbnc.ready)
+ v(xdut.xint1.xbbnc.hold) v(xdut.xint1.xbbnc.hstack) v(xdut.dnb)
+ v(xdut.xint1.xbann.gate) v(xdut.xint1.xbann.top) v(xdut.xint1.xbann.bottom)
+ v(xdut.xint1.xbann.lift) v(xdut.xint1.xbann.middle) v(xdut.xint1.xbann.on)
+ v(xdut.xint1.xbann.ready) v(xdut.xint1.xbann.hold)
+ v(xdut.xint1.xbann.hstack)
.tran 0.1n {tstop}

.control
run
let vdd = v(vdd)
let bap1_a = v(inp)
let bap1_b = v(xdut.xint1.bap)
let bap1_phb = v(xdut.p1b)
let bap1_gate = v(xdut.xint1.xbap1.gate)
let bap1_top = v(xdut.xint1.xbap1.top)
let bap1_bottom = v(xdut.xint1.xbap1.bottom)
let bap1_lift = v(xdut.xint1.xbap1.lift)
let bap1_middle = v(xdut.xint1.xbap1.middle)
let bap1_on = v(xdut.xint1.xbap1.on)
let bap1_ready = v(xdut.xint1.xbap1.ready)
let bap1_hold = v(xdut.xint1.xbap1.hold)
let bap1_hstack = v(xdut.xint1.xbap1.hstack)
let bbp1_a = v(inp)
let bbp1_b = v(xdut.xint1.bbp)
let bbp1_phb = v(xdut.p1lb)
let bbp1_gate = v(xdut.xint1.xbbp1.gate)
let bbp1_top = v(xdut.xint1.xbbp1.top)
let bbp1_bottom = v(xdut.xint1.xbbp1.bottom)
let bbp1_lift = v(xdut.xint1.xbbp1.lift)
let bbp1_middle = v(xdut.xint1.xbbp1.middle)
let bbp1_on = v(xdut.xint1.xbbp1.on)
let bbp1_ready = v(xdut.xint1.xbbp1.ready)
let bbp1_hold = v(xdut.xint1.xbbp1.hold)
let bbp1_hstack = v(xdut.xint1.xbbp1.hstack)
let bbpc_a = v(vcm)
let bbpc_b = v(xdut.xint1.bbp)
let bbpc_phb = v(xdut.p2b)
let bbpc_gate = v(xdut.xint1.xbbpc.gate)
let bbpc_top = v(xdut.xint1.xbbpc.top)
let bbpc_bottom = v(xdut.xint1.xbbpc.bottom)
let bbpc_lift = v(xdut.xint1.xbbpc.lift)
let bbpc_middle = v(xdut.xint1.xbbpc.middle)
let bbpc_on = v(xdut.xint1.xbbpc.on)
let bbpc_ready = v(xdut.xint1.xbbpc.ready)
let bbpc_hold = v(xdut.xint1.xbbpc.hold)
let bbpc_hstack = v(xdut.xint1.xbbpc.hstack)
let bapp_a = v(vrefp)
let bapp_b = v(xdut.xint1.bap)
let bapp_phb = v(xdut.dpb)
let bapp_gate = v(xdut.xint1.xbapp.gate)
let bapp_top = v(xdut.xint1.xbapp.top)
let bapp_bottom = v(xdut.xint1.xbapp.bottom)
let bapp_lift = v(xdut.xint1.xbapp.lift)
let bapp_middle = v(xdut.xint1.xbapp.middle)
let bapp_on = v(xdut.xint1.xbapp.on)
let bapp_ready = v(xdut.xint1.xbapp.ready)
let bapp_hold = v(xdut.xint1.xbapp.hold)
let bapp_hstack = v(xdut.xint1.xbapp.hstack)
let ban1_a = v(inn)
let ban1_b = v(xdut.xint1.ban)
let ban1_phb = v(xdut.p1b)
let ban1_gate = v(xdut.xint1.xban1.gate)
let ban1_top = v(xdut.xint1.xban1.top)
let ban1_bottom = v(xdut.xint1.xban1.bottom)
let ban1_lift = v(xdut.xint1.xban1.lift)
let ban1_middle = v(xdut.xint1.xban1.middle)
let ban1_on = v(xdut.xint1.xban1.on)
let ban1_ready = v(xdut.xint1.xban1.ready)
let ban1_hold = v(xdut.xint1.xban1.hold)
let ban1_hstack = v(xdut.xint1.xban1.hstack)
let bbn1_a = v(inn)
let bbn1_b = v(xdut.xint1.bbn)
let bbn1_phb = v(xdut.p1lb)
let bbn1_gate = v(xdut.xint1.xbbn1.gate)
let bbn1_top = v(xdut.xint1.xbbn1.top)
let bbn1_bottom = v(xdut.xint1.xbbn1.bottom)
let bbn1_lift = v(xdut.xint1.xbbn1.lift)
let bbn1_middle = v(xdut.xint1.xbbn1.middle)
let bbn1_on = v(xdut.xint1.xbbn1.on)
let bbn1_ready = v(xdut.xint1.xbbn1.ready)
let bbn1_hold = v(xdut.xint1.xbbn1.hold)
let bbn1_hstack = v(xdut.xint1.xbbn1.hstack)
let bbnc_a = v(vcm)
let bbnc_b = v(xdut.xint1.bbn)
let bbnc_phb = v(xdut.p2b)
let bbnc_gate = v(xdut.xint1.xbbnc.gate)
let bbnc_top = v(xdut.xint1.xbbnc.top)
let bbnc_bottom = v(xdut.xint1.xbbnc.bottom)
let bbnc_lift = v(xdut.xint1.xbbnc.lift)
let bbnc_middle = v(xdut.xint1.xbbnc.middle)
let bbnc_on = v(xdut.xint1.xbbnc.on)
let bbnc_ready = v(xdut.xint1.xbbnc.ready)
let bbnc_hold = v(xdut.xint1.xbbnc.hold)
let bbnc_hstack = v(xdut.xint1.xbbnc.hstack)
let bann_a = v(vrefp)
let bann_b = v(xdut.xint1.ban)
let bann_phb = v(xdut.dnb)
let bann_gate = v(xdut.xint1.xbann.gate)
let bann_top = v(xdut.xint1.xbann.top)
let bann_bottom = v(xdut.xint1.xbann.bottom)
let bann_lift = v(xdut.xint1.xbann.lift)
let bann_middle = v(xdut.xint1.xbann.middle)
let bann_on = v(xdut.xint1.xbann.on)
let bann_ready = v(xdut.xint1.xbann.ready)
let bann_hold = v(xdut.xint1.xbann.hold)
let bann_hstack = v(xdut.xint1.xbann.hstack)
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
