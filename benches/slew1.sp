slew1: SVMA1 slew drive and low-range step in a copy of the first integrator's P2 network
* ==============================================================================
* slew1.sp   SVMA1 output drive through the first P2 step
* ==============================================================================

* SVMA1 is instantiated here outside int1, so its output devices can be probed
* by name whether int1 is simulated from its schematic or its extracted
* netlist. The network around it copies int1 on the low range, with the same
* instance names and switch sizes, and adds the loads that int2 and the summer
* hang on X1 and the wire loads of the core.

.include benches/sources.inc

* The phases copy the first period after EN in the settle bench, as the
* clock generator gives it at tt. EN is registered at nine periods, and reset,
* during which every phase is low, ends 1.5 ns later. P1 follows 2.7 ns
* after that and ends with P1E 5.6 ns and P1 3.2 ns ahead of P2. The
* amplifier stays off until 0.3 ns after P1 falls. P2 is high for 94.8 ns, P2E
* ends 2.7 ns early and EN1 falls 0.7 ns after P2. At ss_cold and ff_hot the
* generator moves these edges by under 1.5 ns. The decision is held low, so
* unit A goes to VREFN on the positive side and X1 steps by one DAC step
* (0.6 V differential).

.param t2    = {9.5*tclk + 6.3n}
.param trst  = {9*tclk + 1.5n}
.param tp1r  = {9*tclk + 4.2n}
.param tp1e  = {t2 - 5.6n}
.param tp1   = {t2 - 3.2n}
.param ten   = {t2 - 2.9n}
.param tp2e  = {t2 + 92.1n}
.param tp2   = {t2 + 94.8n}
.param tenf  = {t2 + 95.5n}
.param tstop = {10*tclk + 10n}
.param edge  = 0.5n

* ------------------------------------------------------------------------------
* Input and static lines
* ------------------------------------------------------------------------------

VINP   srcp   vcms   dc 0.075
VINN   srcn   vcms   dc -0.075
RINP   srcp   inp    100
RINN   srcn   inn    100

* low range, decision low
VHI    his    0      pwl(0 0 0.05u 0 {tramp} {vdd})
RHI    his    hi     50
VLO    los    0      dc 0
RLO    los    lo     50

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

* On the low range P1L, P1EW, P2L and DN switch with P1, P1E and P2 to
* within 1 ns, so each pair shares one line here.
VP1    p1s    0      pwl(0 0 {tp1r} 0 {tp1r+edge} {vdd} {tp1} {vdd} {tp1+edge} 0)
VP1B   p1bs   0      pwl(0 0 0.05u 0 {tramp} {vdd} {tp1r} {vdd} {tp1r+edge} 0 {tp1} 0 {tp1+edge} {vdd})
VP1E   p1es   0      pwl(0 0 {tp1r} 0 {tp1r+edge} {vdd} {tp1e} {vdd} {tp1e+edge} 0)
VP1EB  p1ebs  0      pwl(0 0 0.05u 0 {tramp} {vdd} {tp1r} {vdd} {tp1r+edge} 0 {tp1e} 0 {tp1e+edge} {vdd})
VP2    p2s    0      pwl(0 0 {t2} 0 {t2+edge} {vdd} {tp2} {vdd} {tp2+edge} 0)
VP2B   p2bs   0      pwl(0 0 0.05u 0 {tramp} {vdd} {t2} {vdd} {t2+edge} 0 {tp2} 0 {tp2+edge} {vdd})
VRST   rsts   0      pwl(0 0 0.05u 0 {tramp} {vdd} {trst} {vdd} {trst+edge} 0)
VRSTB  rstbs  0      pwl(0 0 {trst} 0 {trst+edge} {vdd})
VEN    ens    0      pwl(0 0 {ten} 0 {ten+edge} {vdd} {tenf} {vdd} {tenf+edge} 0)
VENB   enbs   0      pwl(0 0 0.05u 0 {tramp} {vdd} {ten} {vdd} {ten+edge} 0 {tenf} 0 {tenf+edge} {vdd})

* SR is P2E or reset
VSR    srs    0      pwl(0 0 0.05u 0 {tramp} {vdd} {trst} {vdd} {trst+edge} 0 {t2} 0 {t2+edge} {vdd}
+                    {tp2e} {vdd} {tp2e+edge} 0)
VSRB   srbs   0      pwl(0 0 {trst} 0 {trst+edge} {vdd} {t2} {vdd} {t2+edge} 0 {tp2e} 0 {tp2e+edge} {vdd})

RP1    p1s    p1     50
RP1B   p1bs   p1b    50
RP1E   p1es   p1e    50
RP1EB  p1ebs  p1eb   50
RP2    p2s    p2     50
RP2B   p2bs   p2b    50
RRST   rsts   rst    50
RRSTB  rstbs  rstb   50
REN    ens    en     50
RENB   enbs   enb    50
RSR    srs    sr     50
RSRB   srbs   srb    50

* ------------------------------------------------------------------------------
* Bias and amplifier
* ------------------------------------------------------------------------------

XBIAS  ibias  vbn    vbp    vcmi   vdd    0      bias
XAMP   sum_n  sum_p  x1p    x1n    en     enb    vbn    vbp    vcm    vdd    0      svma1

* ------------------------------------------------------------------------------
* Array, positive side
* ------------------------------------------------------------------------------

XCAP1  ta_p   ba_p   cap_cmim w=36.5u l=36.5u
XCAP2  ta_p   ba_p   cap_cmim w=36.5u l=36.5u
XCBP1  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XCBP2  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XCBP3  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XCBP4  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XCBP5  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XCBP6  tb_p   bb_p   cap_cmim w=36.5u l=36.5u

XBAP1  inp    ba_p   p1b    vdd    0      bootsw w=8u  wc=16u
XBBP1  inp    bb_p   p1b    vdd    0      bootsw w=24u wc=22u
XBBPC  vcm    bb_p   p2b    vdd    0      bootsw w=32u wc=26u
XBAPP  vrefp  ba_p   hi     vdd    0      bootsw w=16u wc=20u
XSAPN  ba_p   vrefn  p2     p2b    vdd    0      tgate wn=24u wp=12u
XSAPE  ta_p   vcmi   p1e    p1eb   vdd    0      tgate wn=48u  wp=16u
XSBPE  tb_p   vcmi   p1e    p1eb   vdd    0      tgate wn=144u wp=48u
XSAPS  ta_p   sum_p  p2     p2b    vdd    0      tgate wn=80u  wp=40u
XSBPS  tb_p   sum_p  p2     p2b    vdd    0      tgate wn=160u wp=80u
XRAPB  ba_p   vcm    rst    rstb   vdd    0      tgate wn=2u wp=2u
XRBPB  bb_p   vcm    rst    rstb   vdd    0      tgate wn=2u wp=2u
XRAPT  ta_p   vcmi   rst    rstb   vdd    0      tgate wn=2u wp=1u
XRBPT  tb_p   vcmi   rst    rstb   vdd    0      tgate wn=2u wp=1u
XRXP   x1p    vcm    rst    rstb   vdd    0      tgate wn=10u wp=10u

* ------------------------------------------------------------------------------
* Array, negative side
* ------------------------------------------------------------------------------

XCAN1  ta_n   ba_n   cap_cmim w=36.5u l=36.5u
XCAN2  ta_n   ba_n   cap_cmim w=36.5u l=36.5u
XCBN1  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XCBN2  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XCBN3  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XCBN4  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XCBN5  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XCBN6  tb_n   bb_n   cap_cmim w=36.5u l=36.5u

XBAN1  inn    ba_n   p1b    vdd    0      bootsw w=8u  wc=16u
XBBN1  inn    bb_n   p1b    vdd    0      bootsw w=24u wc=22u
XBBNC  vcm    bb_n   p2b    vdd    0      bootsw w=32u wc=26u
XSANP  ba_n   vrefn  lo     hi     vdd    0      tgate wn=24u wp=12u
XBANN  vrefp  ba_n   p2b    vdd    0      bootsw w=16u wc=20u
XSANE  ta_n   vcmi   p1e    p1eb   vdd    0      tgate wn=48u  wp=16u
XSBNE  tb_n   vcmi   p1e    p1eb   vdd    0      tgate wn=144u wp=48u
XSANS  ta_n   sum_n  p2     p2b    vdd    0      tgate wn=80u  wp=40u
XSBNS  tb_n   sum_n  p2     p2b    vdd    0      tgate wn=160u wp=80u
XRANB  ba_n   vcm    rst    rstb   vdd    0      tgate wn=2u wp=2u
XRBNB  bb_n   vcm    rst    rstb   vdd    0      tgate wn=2u wp=2u
XRANT  ta_n   vcmi   rst    rstb   vdd    0      tgate wn=2u wp=1u
XRBNT  tb_n   vcmi   rst    rstb   vdd    0      tgate wn=2u wp=1u
XRXN   x1n    vcm    rst    rstb   vdd    0      tgate wn=10u wp=10u

* ------------------------------------------------------------------------------
* Integrating capacitors, reset and parking
* ------------------------------------------------------------------------------

XCIP1  sum_p  x1p    cap_cmim w=36.5u l=36.5u
XCIP2  sum_p  x1p    cap_cmim w=36.5u l=36.5u
XCIP3  sum_p  x1p    cap_cmim w=36.5u l=36.5u
XCIP4  sum_p  x1p    cap_cmim w=36.5u l=36.5u
XCIN1  sum_n  x1n    cap_cmim w=36.5u l=36.5u
XCIN2  sum_n  x1n    cap_cmim w=36.5u l=36.5u
XCIN3  sum_n  x1n    cap_cmim w=36.5u l=36.5u
XCIN4  sum_n  x1n    cap_cmim w=36.5u l=36.5u

XPKP   x1p    vcm    p1     p1b    vdd    0      tgate wn=30u wp=30u
XPKN   x1n    vcm    p1     p1b    vdd    0      tgate wn=30u wp=30u
XRSP   sum_p  vcmi   rst    rstb   vdd    0      tgate wn=2u  wp=1u
XRSN   sum_n  vcmi   rst    rstb   vdd    0      tgate wn=2u  wp=1u

* ------------------------------------------------------------------------------
* X1 loads
* ------------------------------------------------------------------------------

* wide-range load, floating on the low range
XCLP1  x1p    ld_p   cap_cmim w=36.5u l=36.5u
XCLP2  x1p    ld_p   cap_cmim w=36.5u l=36.5u
XCLP3  x1p    ld_p   cap_cmim w=36.5u l=36.5u
XCLP4  x1p    ld_p   cap_cmim w=36.5u l=36.5u
XCLN1  x1n    ld_n   cap_cmim w=36.5u l=36.5u
XCLN2  x1n    ld_n   cap_cmim w=36.5u l=36.5u
XCLN3  x1n    ld_n   cap_cmim w=36.5u l=36.5u
XCLN4  x1n    ld_n   cap_cmim w=36.5u l=36.5u
XSLP   ld_p   lo     0      0      sg13_lv_nmos w=80u l=0.13u ng=8 as=20.4p ad=13.6p ps=124.08u pd=82.72u
XSLN   ld_n   lo     0      0      sg13_lv_nmos w=80u l=0.13u ng=8 as=20.4p ad=13.6p ps=124.08u pd=82.72u

* Cs2 of int2. In P1 its far plate sits on the summing node of int2, which in
* the first period after EN still holds its reset level, so it is returned to
* VCMI through the P1 switch here.
XCSP   cs_p   x1p    cap_cmim w=12.9u l=12.9u
XCSN   cs_n   x1n    cap_cmim w=12.9u l=12.9u
XSEP   cs_p   vcmi   sr     srb    vdd    0      tgate wn=2u wp=1u
XSEN   cs_n   vcmi   sr     srb    vdd    0      tgate wn=2u wp=1u
XSSP   cs_p   vcmi   p1     p1b    vdd    0      tgate wn=4u wp=4u
XSSN   cs_n   vcmi   p1     p1b    vdd    0      tgate wn=4u wp=4u

* Cff1 of the summer, crossed, with its reset to VCM. The other summer
* capacitors are left out, because SR holds QP and QN at VCM while X1 steps.
XC1P   q_n    x1p    cap_cmim w=11.5u l=11.5u
XC1N   q_p    x1n    cap_cmim w=11.5u l=11.5u
XSRP   q_p    vcm    sr     srb    vdd    0      tgate wn=16u wp=16u
XSRN   q_n    vcm    sr     srb    vdd    0      tgate wn=16u wp=16u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* int1's own, then the core's nets between blocks
XWBAP  ba_p   0      cparasitic c=60f
XWBAN  ba_n   0      cparasitic c=60f
XWBBP  bb_p   0      cparasitic c=180f
XWBBN  bb_n   0      cparasitic c=180f
XWTAP  ta_p   0      cparasitic c=40f
XWTAN  ta_n   0      cparasitic c=40f
XWTBP  tb_p   0      cparasitic c=60f
XWTBN  tb_n   0      cparasitic c=60f
XWSP   sum_p  0      cparasitic c=180f
XWSN   sum_n  0      cparasitic c=180f
XWXP   x1p    0      cparasitic c=140f
XWXN   x1n    0      cparasitic c=140f
XWLP   ld_p   0      cparasitic c=60f
XWLN   ld_n   0      cparasitic c=60f

XW40   x1p    0      cparasitic c=30f
XW41   x1n    0      cparasitic c=30f
XW46   vcmi   0      cparasitic c=50f
XW47   vbn    0      cparasitic c=20f
XW48   vbp    0      cparasitic c=20f
XWQP   q_p    0      cparasitic c=20f
XWQN   q_n    0      cparasitic c=20f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4
.save v(x1p) v(x1n) v(p2)
.save @n.xamp.xm15.nsg13_lv_pmos[ids] @n.xamp.xm16.nsg13_lv_pmos[ids]
.save @n.xamp.xm21.nsg13_lv_nmos[ids] @n.xamp.xm22.nsg13_lv_nmos[ids]

* Every source starts at 0 V on its ramp, so the zero state is the operating
* point, as in the settle bench, and the run starts from it.
.tran 0.5n {tstop} uic

.control
set num_threads=1
run
rusage totime
let vout  = v(x1p) - v(x1n)
let p2    = v(p2)
let src_p = @n.xamp.xm15.nsg13_lv_pmos[ids]
let src_n = @n.xamp.xm16.nsg13_lv_pmos[ids]
let snk_p = @n.xamp.xm21.nsg13_lv_nmos[ids]
let snk_n = @n.xamp.xm22.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata slew.txt vout p2 src_p src_n snk_p snk_n
.endc
.end
