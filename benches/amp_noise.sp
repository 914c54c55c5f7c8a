amp_noise: SVMA1 noise in its P2 network, wide range
* ==============================================================================
* amp_noise.sp   SVMA1 noise estimate in the P2 network
* ==============================================================================

* ngspice has no periodic noise analysis, so this is an estimate from .noise
* with the P2 network held in its on state. The differential X1 noise is
* integrated to 1 GHz, far past the closed-loop bandwidth, which is the
* variance of the sample taken at the end of P2. That sample folds evenly
* over fs/2, so the in-band part is the total divided by OSR = 128, and it is
* referred to the input by a1 = Cu/Cint1 = 0.5. The P2 switches of the
* network are noisy too and are included, so the figure is an upper estimate
* of the amplifier's own share.

* ------------------------------------------------------------------------------
* Supplies and bench sources
* ------------------------------------------------------------------------------

VDD    vdd    0      {vdd}
VSS    vss    0      0
VCMS   vcm_s  0      {vdd/2}
RCM    vcm_s  vcm    50
VRPS   vrp_s  0      dc {vdd/2+0.3} ac 1
RRP    vrp_s  vrefp  50
VRNS   vrn_s  0      {vdd/2-0.3}
RRN    vrn_s  vrefn  50
IBIAS  vdd    ibias  10u

* P2 phase levels, wide range
VONS   on_s   0      {vdd}
RON    on_s   hi     50
VOFFS  off_s  0      0
ROFF   off_s  lo     50
RLOW   off_s  low    50
RLOWB  on_s   lowb   50

XBIAS  ibias  vbn    vbp    vcmi   vdd    vss    bias
XDUT   sum_p  sum_n  op     on     hi     lo     vbn    vbp    vcm    vdd    vss    svma1

* ------------------------------------------------------------------------------
* Summing-node network, positive side
* ------------------------------------------------------------------------------

* unit A on VREFP, units B to D on VCM, Cint1 to the opposite output
XCAP   ta_p   ba_p   cap_cmim w=36.5u l=36.5u
XSAPS  ta_p   sum_p  hi   lo   vdd vss tgate wn=20u wp=20u
XSAPR  ba_p   vrefp  hi   lo   vdd vss tgate wn=10u wp=20u
XCBP1  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XCBP2  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XCBP3  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XSBPS  tb_p   sum_p  low  lowb vdd vss tgate wn=60u wp=60u
XSBPC  bb_p   vcm    hi   lo   vdd vss tgate wn=30u wp=30u
XCIP1  sum_p  on     cap_cmim w=36.5u l=36.5u
XCIP2  sum_p  on     cap_cmim w=36.5u l=36.5u
XWSP   sum_p  vss    cparasitic c=30f

* ------------------------------------------------------------------------------
* Summing-node network, negative side
* ------------------------------------------------------------------------------

XCAN   ta_n   ba_n   cap_cmim w=36.5u l=36.5u
XSANS  ta_n   sum_n  hi   lo   vdd vss tgate wn=20u wp=20u
XSANR  ba_n   vrefn  hi   lo   vdd vss tgate wn=10u wp=20u
XCBN1  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XCBN2  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XCBN3  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XSBNS  tb_n   sum_n  low  lowb vdd vss tgate wn=60u wp=60u
XSBNC  bb_n   vcm    hi   lo   vdd vss tgate wn=30u wp=30u
XCIN1  sum_n  op     cap_cmim w=36.5u l=36.5u
XCIN2  sum_n  op     cap_cmim w=36.5u l=36.5u
XWSN   sum_n  vss    cparasitic c=30f

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------

* Cs2 against VCMI, Cff1 against the summer reset, park switch open
XCSP   op     cs_p   cap_cmim w=12.9u l=12.9u
XSCP   cs_p   hi     vcmi   vss    sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCFP   op     ff_p   cap_cmim w=11.5u l=11.5u
XSFP   ff_p   vcm    hi   lo   vdd vss tgate wn=2u wp=2u
XPKP   op     vcm    lo   hi   vdd vss tgate wn=10u wp=10u
XWOP   op     vss    cparasitic c=50f

XCSN   on     cs_n   cap_cmim w=12.9u l=12.9u
XSCN   cs_n   hi     vcmi   vss    sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCFN   on     ff_n   cap_cmim w=11.5u l=11.5u
XSFN   ff_n   vcm    hi   lo   vdd vss tgate wn=2u wp=2u
XPKN   on     vcm    lo   hi   vdd vss tgate wn=10u wp=10u
XWON   on     vss    cparasitic c=50f

* ------------------------------------------------------------------------------
* DC paths for charge-holding nodes
* ------------------------------------------------------------------------------

* 1 Mohm in series with 1e12 H, as in stab1. The inductor also keeps the
* resistor's noise out of the band.
EDCP   dc_p   0      vol='v(vcmi)-0.5*(v(op)-v(on))'
EDCN   dc_n   0      vol='v(vcmi)+0.5*(v(op)-v(on))'
ECM    dc_c   0      vol='v(vbn)+0.5*(v(op)+v(on))-v(vcm)'
RDCP   sum_p  lp_p   1meg
LDCP   lp_p   dc_p   1e12
RDCN   sum_n  lp_n   1meg
LDCN   lp_n   dc_n   1e12
RDTP   tb_p   lt_p   1meg
LDTP   lt_p   vcmi   1e12
RDTN   tb_n   lt_n   1meg
LDTN   lt_n   vcmi   1e12
RDCC   xdut.cmfb lp_c 1meg
LDCC   lp_c   dc_c   1e12

.control
noise v(op,on) vrps dec 20 1k 1g 1
setplot noise2
let output_uv = 1e6*onoise_total
let noise_uv = output_uv/0.5/sqrt(128)
echo "output noise of X1: $&output_uv uV rms"
echo "noise_uv = $&noise_uv"
.endc

.end
