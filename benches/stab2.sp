stab2: SVMA2 loop gain in its P1 network, differential and common mode
* ==============================================================================
* stab2.sp   SVMA2 loop gain in the P1 network
* ==============================================================================

* The differential loop is broken at the amplifier inputs and the CMFB loop
* between the sense capacitors and the control node, both by Tian's two
* injections. The control node is inside the amplifier, so the series voltage
* of that break is applied as the equivalent pair of currents s*Ccm*V per
* sense capacitor, taken from a copy of the capacitor (XCREF).

* The output common mode also returns to the inputs through Cint2. With the
* CMFB open that path alone has a positive gain of 1 to 3 over corners, set
* by the output resistance of the NMOS tail, and it would turn the CMFB return
* ratio negative. The CMFB loop is therefore measured with the input common mode
* held, and the input loop with the CMFB closed is printed as its peak
* magnitude (input_cm_peak), which must stay below one. Together the two
* cover the common-mode characteristic.

* ------------------------------------------------------------------------------
* Supplies and bench sources
* ------------------------------------------------------------------------------

VDD    vdd    0      {vdd}
VSS    vss    0      0
VCMS   vcm_s  0      {vdd/2}
RCM    vcm_s  vcm    50
IBIAS  vdd    ibias  10u
* modulator inputs at rest, seen by the summer through Cff0
VINS   in_s   0      {vdd/2}
RINP   in_s   inp    100
RINN   in_s   inn    100

* P1 phase levels, held for the small-signal analysis
VONS   on_s   0      {vdd}
RON    on_s   hi     50
VOFFS  off_s  0      0
ROFF   off_s  lo     50

XBIAS  ibias  vbn    vbp    vcmi   vdd    vss    bias

* ------------------------------------------------------------------------------
* Amplifier and differential break
* ------------------------------------------------------------------------------

XDUT   ip     in     op     on     hi     lo     vbn    vbp    vcm    vdd    vss    svma2
VBRKP  ip     hold_p dc 0 ac 0
VBRKN  in     hold_n dc 0 ac 0 180

* With gain -1 these take the common-mode AC off the amplifier inputs, which
* opens the input common-mode loop through Cint2 while the CMFB loop is
* measured. The sense is high-passed at 0.16 Hz.
EHOLDP hold_p sum_p  hp     0      0
EHOLDN hold_n sum_n  hp     0      0
ESUM   sum_cm 0      vol='0.5*(v(sum_p)+v(sum_n))'
CHP    sum_cm hp     1
RHP    hp     0      1

* ------------------------------------------------------------------------------
* Summing-node network
* ------------------------------------------------------------------------------

* Cs2 hangs on X1, which is parked at VCM, and joins the summing node
XCSP   x1_p   cs_p   cap_cmim w=12.9u l=12.9u
XSCP   cs_p   sum_p  hi   lo   vdd vss tgate wn=4u wp=4u
XPKP   x1_p   vcm    hi   lo   vdd vss tgate wn=10u wp=10u
XCIP   sum_p  on     cap_cmim w=25.8u l=25.8u
XWSP   sum_p  vss    cparasitic c=30f

XCSN   x1_n   cs_n   cap_cmim w=12.9u l=12.9u
XSCN   cs_n   sum_n  hi   lo   vdd vss tgate wn=4u wp=4u
XPKN   x1_n   vcm    hi   lo   vdd vss tgate wn=10u wp=10u
XCIN   sum_n  op     cap_cmim w=25.8u l=25.8u
XWSN   sum_n  vss    cparasitic c=30f

* ------------------------------------------------------------------------------
* Summer load
* ------------------------------------------------------------------------------

* Cff2 to the floating summer node, which holds Cff0 (low range) to the
* input and Cff1 to the parked X1, plus the comparator input
XCFP   op     q_p    cap_cmim w=23.1u l=23.1u
XC0P   q_p    inp    cap_cmim w=16.3u l=16.3u
XC1P   q_p    x1_n   cap_cmim w=11.5u l=11.5u
XWQP   q_p    vss    cparasitic c=20f
XWOP   op     vss    cparasitic c=30f

XCFN   on     q_n    cap_cmim w=23.1u l=23.1u
XC0N   q_n    inn    cap_cmim w=16.3u l=16.3u
XC1N   q_n    x1_p   cap_cmim w=11.5u l=11.5u
XWQN   q_n    vss    cparasitic c=20f
XWON   on     vss    cparasitic c=30f

* ------------------------------------------------------------------------------
* DC paths for charge-holding nodes
* ------------------------------------------------------------------------------

* As in stab1, 1 Mohm in series with 1e12 H, open at AC. The summing nodes
* are steered to zero differential output and the control node to VBN plus
* the output common-mode error.
EDCP   dc_p   0      vol='v(vcmi)-0.5*(v(op)-v(on))'
EDCN   dc_n   0      vol='v(vcmi)+0.5*(v(op)-v(on))'
ECM    dc_c   0      vol='v(vbn)+0.5*(v(op)+v(on))-v(vcm)'
RDCP   sum_p  lp_p   1meg
LDCP   lp_p   dc_p   1e12
RDCN   sum_n  lp_n   1meg
LDCN   lp_n   dc_n   1e12
RDQP   q_p    lq_p   1meg
LDQP   lq_p   vcm    1e12
RDQN   q_n    lq_n   1meg
LDQN   lq_n   vcm    1e12
RDCC   xdut.cmfb lp_c 1meg
LDCC   lp_c   dc_c   1e12

* ------------------------------------------------------------------------------
* Common-mode break
* ------------------------------------------------------------------------------

* XCREF must equal the sense capacitors XC1 and XC2 of svma2.
VTEST  test   0      dc 0 ac 0
XCREF  test   ref    cap_cmim w=6u l=6u
VREF   ref    0      0
FCMC   0      xdut.cmfb vref 2
FCMP   op     0      vref 1
FCMN   on     0      vref 1
IINJC  0      xdut.cmfb dc 0 ac 0
IINJP  0      sum_p  dc 0 ac 0
IINJN  0      sum_n  dc 0 ac 0 180

* ------------------------------------------------------------------------------
* Tail replicas for Vdsat
* ------------------------------------------------------------------------------

* The replicas copy XM5 and XM8 of svma2 and must follow their sizes.
ETGN   rtg_n  0      vol='v(xdut.tailgate_n)'
ETDN   rtd_n  0      vol='v(xdut.tail_n)'
XRTN   rtd_n  rtg_n  0      0      sg13_lv_nmos w=15.6u l=0.5u ng=3 as=3.536p ad=3.536p ps=22.16u pd=22.16u
ETGP   rtg_p  0      vol='v(xdut.tailgate_p)'
ETDP   rtd_p  0      vol='v(xdut.tail_p)'
XRTP   rtd_p  rtg_p  vdd    vdd    sg13_lv_pmos w=3.2u l=0.5u as=1.088p ad=1.088p ps=7.08u pd=7.08u

.control
set wr_singlescale
set wr_vecnames
save all @n.xrtn.nsg13_lv_nmos[vdss] @n.xrtp.nsg13_lv_pmos[vdss]

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let vcmi_v = v(vcmi)
let tail_margin_n_mv = 1000*(v(xdut.tail_n)-@n.xrtn.nsg13_lv_nmos[vdss])
let tail_margin_p_mv = 1000*(v(vdd)-v(xdut.tail_p)-@n.xrtp.nsg13_lv_pmos[vdss])
echo "vcmi_v = $&vcmi_v"
echo "tail_margin_n_mv = $&tail_margin_n_mv"
echo "tail_margin_p_mv = $&tail_margin_p_mv"
echo "op point: op $&v(op) ip $&v(ip) cmfb $&v(xdut.cmfb) vbn $&v(vbn)"

* ------------------------------------------------------------------------------
* Differential loop
* ------------------------------------------------------------------------------

alter @vbrkp[acmag] = 0.5
alter @vbrkn[acmag] = 0.5
ac dec 20 1k 10g
set vplot = $curplot
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 20 1k 10g
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
let tv = -({$vplot}.v(sum_p)-{$vplot}.v(sum_n))/({$vplot}.v(ip)-{$vplot}.v(in))
let ib = i(vbrkn)-i(vbrkp)
let ti = (1-ib)/ib
let lg = (tv*ti-1)/(tv+ti+2)
wrdata lg_dm_p1.txt lg

* ------------------------------------------------------------------------------
* CMFB loop, input common mode held
* ------------------------------------------------------------------------------

alter eholdp gain = -1
alter eholdn gain = -1
alter @vtest[acmag] = 1
ac dec 20 1k 10g
set vplot = $curplot
alter @vtest[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 1k 10g
alter @iinjc[acmag] = 0
alter eholdp gain = 0
alter eholdn gain = 0
let ycap = {$vplot}.i(vref)
let tv = -({$vplot}.v(xdut.cmfb)-1)/{$vplot}.v(xdut.cmfb)
let ia = ycap*(2*v(xdut.cmfb)-v(op)-v(on))
let ti = ia/(1-ia)
let lg = (tv*ti-1)/(tv+ti+2)
wrdata lg_cm_p1.txt lg

* ------------------------------------------------------------------------------
* Input common-mode loop, CMFB closed
* ------------------------------------------------------------------------------

alter @vbrkn[acphase] = 0
alter @iinjn[acphase] = 0
alter @vbrkp[acmag] = 0.5
alter @vbrkn[acmag] = 0.5
ac dec 20 1k 10g
set vplot = $curplot
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 20 1k 10g
let tv = -({$vplot}.v(sum_p)+{$vplot}.v(sum_n))/({$vplot}.v(ip)+{$vplot}.v(in))
let ib = -(i(vbrkn)+i(vbrkp))
let ti = (1-ib)/ib
let lg = (tv*ti-1)/(tv+ti+2)
wrdata lg_input_cm_p1.txt lg
let peak = vecmax(abs(lg))
echo "input_cm_peak_p1 = $&peak"
.endc

.end
