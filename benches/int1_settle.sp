* int1_settle: first integrator alone, low-range step of full-scale input against the opposite DAC level
* ==============================================================================
* int1_settle.sp   First-integrator settling, int1 alone
* ==============================================================================

* The case is that of the settle bench. The first P2 after reset integrates
* +FS (0.15 V) with the DAC held at -FS, so X1 steps from zero by one full
* DAC step (0.6 V differential) and must settle to 0.1 % of its own final
* value, timed from the rise of P2. The phases come from sources here, so
* int1 is the only block of the core in the run.

* The edges copy the first period after EN as the clock generator gives it
* at tt. EN is taken at nine periods and reset ends 1.5 ns later. P1 rises
* 2.7 ns after that, and P1E falls 5.6 ns and P1 3.2 ns ahead of P2. EN1
* rises 0.3 ns after P1 falls. P2 is high for 94.8 ns and EN1 falls 0.7 ns
* after it. The generator moves these edges by under 1.5 ns at ss_cold and
* ff_hot, and the same times are used there.

.include benches/sources.inc

.param t2    = {9.5*tclk + 6.3n}
.param trst  = {9*tclk + 1.5n}
.param tp1r  = {9*tclk + 4.2n}
.param tp1e  = {t2 - 5.6n}
.param tp1   = {t2 - 3.2n}
.param ten   = {t2 - 2.9n}
.param tp2   = {t2 + 94.8n}
.param tenf  = {t2 + 95.5n}
.param tstop = {10*tclk + 10n}
.param edge  = 0.5n

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

VINP   srcp   vcms   dc 0.075
VINN   srcn   vcms   dc -0.075
RINP   srcp   inp    100
RINN   srcn   inn    100

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

* On the low range P1L, P2L and P1EW follow P1, P2 and P1E, and with the
* decision low DN follows P2, to within 1 ns. Each pair shares one source
* here. DP and WD stay low.
VP1    p1s    0      pwl(0 0 {tp1r} 0 {tp1r+edge} {vdd} {tp1} {vdd} {tp1+edge} 0)
VP1B   p1bs   0      pwl(0 0 0.05u 0 {tramp} {vdd} {tp1r} {vdd} {tp1r+edge} 0 {tp1} 0 {tp1+edge} {vdd})
VP1E   p1es   0      pwl(0 0 {tp1r} 0 {tp1r+edge} {vdd} {tp1e} {vdd} {tp1e+edge} 0)
VP1EB  p1ebs  0      pwl(0 0 0.05u 0 {tramp} {vdd} {tp1r} {vdd} {tp1r+edge} 0 {tp1e} 0 {tp1e+edge} {vdd})
VP2    p2s    0      pwl(0 0 {t2} 0 {t2+edge} {vdd} {tp2} {vdd} {tp2+edge} 0)
VP2B   p2bs   0      pwl(0 0 0.05u 0 {tramp} {vdd} {t2} {vdd} {t2+edge} 0 {tp2} 0 {tp2+edge} {vdd})
VRST   rsts   0      pwl(0 0 0.05u 0 {tramp} {vdd} {trst} {vdd} {trst+edge} 0)
VRSTB  rstbs  0      pwl(0 0 {trst} 0 {trst+edge} {vdd})
VEN1   en1s   0      pwl(0 0 {ten} 0 {ten+edge} {vdd} {tenf} {vdd} {tenf+edge} 0)
VEN1B  en1bs  0      pwl(0 0 0.05u 0 {tramp} {vdd} {ten} {vdd} {ten+edge} 0 {tenf} 0 {tenf+edge} {vdd})
VHI    his    0      pwl(0 0 0.05u 0 {tramp} {vdd})
VLO    los    0      dc 0

RP1    p1s    p1     50
RP1B   p1bs   p1b    50
RP1E   p1es   p1e    50
RP1EB  p1ebs  p1eb   50
RP2    p2s    p2     50
RP2B   p2bs   p2b    50
RRST   rsts   rst    50
RRSTB  rstbs  rstb   50
REN1   en1s   en1    50
REN1B  en1bs  en1b   50
RHI    his    hi     50
RLO    los    lo     50

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The reference devices of the bias block, each fed by the current that its
* mirror gives there (IIB of 10 uA for VBN, 5 uA for VBP and each VCMI replica),
* with the block's decoupling. The feeds ramp with the supply, and with no mirror
* loop the block's start-up device is not needed.
IRN    vdd    rep_n  pwl(0 0 0.05u 0 {tramp} 5u)
IRP    rep_p  0      pwl(0 0 0.05u 0 {tramp} 5u)
IBP    vbp    0      pwl(0 0 0.05u 0 {tramp} 5u)

XM1    tailn_ref ibias  0         0         sg13_lv_nmos w=5u    l=0.5u      as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
XM2    ibias     vcmi   tailn_ref 0         sg13_lv_nmos w=38.4u l=2u   ng=2 as=13.056p ad=6.528p  ps=78.16u  pd=39.08u
XR1    ibias     vbn    0         rppd w=1u l=4u
XM5    vbp       vcmi   tailp_ref tailp_ref sg13_lv_pmos w=100u  l=2u   ng=5 as=20.4p   ad=20.4p   ps=122.04u pd=122.04u
XM6    tailp_ref vbp    vdd       vdd       sg13_lv_pmos w=8u    l=0.5u      as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u

XM9    rep_n     rep_n  src_n     0         sg13_lv_nmos w=19.2u l=2u        as=6.528p  ad=6.528p  ps=39.08u  pd=39.08u
XR2    src_n     0      0         rppd w=0.5u l=60u
XM12   rep_p     rep_p  src_p     src_p     sg13_lv_pmos w=100u  l=2u   ng=5 as=20.4p   ad=20.4p   ps=122.04u pd=122.04u
XR3    vdd       src_p  0         rppd w=0.5u l=60u
XR4    rep_n     vcmi   0         rhigh w=0.5u l=44u
XR5    vcmi      rep_p  0         rhigh w=0.5u l=29.6u

XC1    vbn       0      cap_cmim w=52u l=52u
XC4    vbn       0      cap_cmim w=52u l=52u
XC5    vbn       0      cap_cmim w=52u l=52u
XC6    vbn       0      cap_cmim w=37u l=37u
XC2    vbp       vdd    cap_cmim w=52u l=52u
XC3    vcmi      0      cap_cmim w=52u l=52u

* ------------------------------------------------------------------------------
* First integrator
* ------------------------------------------------------------------------------

XDUT   inp    inn    vrefp  vrefn  vcm    vcmi   x1p    x1n
+      p1     p1b    p1e    p1eb   p2     p2b    p1b    p2     p2b    p1e    p1eb
+      lo     hi     p2     p2b    en1    en1b   rst    rstb   lo     hi     vbn    vbp    vdd    0
+      int1

* ------------------------------------------------------------------------------
* Loads on X1
* ------------------------------------------------------------------------------

* Cs2 of int2 (0.25 pF) and Cff1 of the summer (0.2 pF), whose far plates
* SR holds at VCMI and VCM while X1 settles, and the core's 30 fF wire
* between the blocks, per side.
CX1P   x1p    0      0.48p
CX1N   x1n    0      0.48p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4
.save v(x1p) v(x1n) v(p2) v(xdut.sump) v(xdut.sumn)

* Every source starts at zero on its ramp, so the unpowered state is the
* start of the run and no operating-point search is made.
.tran 0.5n {tstop} uic

.control
set num_threads=1
run
rusage totime
let vout = v(x1p) - v(x1n)
let p2   = v(p2)
let vsum = v(xdut.sump) - v(xdut.sumn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vout p2 vsum
.endc
.end
