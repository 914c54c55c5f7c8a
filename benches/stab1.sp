stab1: SVMA1 loop gain in its P2 network, differential and common mode
* ==============================================================================
* stab1.sp   SVMA1 loop gain in the P2 network
* ==============================================================================

* The differential loop is broken at the amplifier inputs and the CMFB loop
* between the sense capacitors and the control node, both by Tian's two
* injections. The control node is inside the amplifier, so the series voltage
* of that break is applied as the equivalent pair of currents s*Ccm*V per
* sense capacitor, taken from a copy of the capacitor (XCREF).

* The output common mode also returns to the inputs through Cint1. With the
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
VRPS   vrp_s  0      {vdd/2+0.3}
RRP    vrp_s  vrefp  50
VRNS   vrn_s  0      {vdd/2-0.3}
RRN    vrn_s  vrefn  50
IBIAS  vdd    ibias  10u

* P2 phase levels, held for the small-signal analysis
VONS   on_s   0      {vdd}
RON    on_s   hi     50
VOFFS  off_s  0      0
ROFF   off_s  lo     50
* low range joins units B to D, wide range leaves them off
VLOWS  low_s  0      0
RLOW   low_s  low    50
VLOWBS lowb_s 0      {vdd}
RLOWB  lowb_s lowb   50

XBIAS  ibias  vbn    vbp    vcmi   vdd    vss    bias

* ------------------------------------------------------------------------------
* Amplifier and differential break
* ------------------------------------------------------------------------------

XDUT   ip     in     op     on     hi     lo     vbn    vbp    vcm    vdd    vss    svma1
VBRKP  ip     hold_p dc 0 ac 0
VBRKN  in     hold_n dc 0 ac 0 180

* With gain -1 the two sources below take the common-mode AC off the
* amplifier inputs and pass the differential part, which opens the input
* common-mode loop through Cint1 while the CMFB loop is measured. The sense
* is high-passed at 0.16 Hz, so the operating point does not move.
EHOLDP hold_p sum_p  hp     0      0
EHOLDN hold_n sum_n  hp     0      0
ESUM   sum_cm 0      vol='0.5*(v(sum_p)+v(sum_n))'
CHP    sum_cm hp     1
RHP    hp     0      1
IINJP  0      sum_p  dc 0 ac 0
IINJN  0      sum_n  dc 0 ac 0 180

* ------------------------------------------------------------------------------
* Summing-node network, positive side
* ------------------------------------------------------------------------------

* unit A on VREFP, units B to D on VCM and joined on the low range only,
* Cint1 to the opposite output
XCAP1  ta_p   ba_p   cap_cmim w=36.5u l=36.5u
XCAP2  ta_p   ba_p   cap_cmim w=36.5u l=36.5u
XSAPS  ta_p   sum_p  hi   lo   vdd vss tgate wn=80u wp=40u
XBAPP  vrefp  ba_p   lo   vdd vss bootsw w=16u wc=20u
XCBP1  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XCBP2  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XCBP3  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XCBP4  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XCBP5  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XCBP6  tb_p   bb_p   cap_cmim w=36.5u l=36.5u
XSBPS  tb_p   sum_p  low  lowb  vdd vss tgate wn=160u wp=80u
XBBPC  vcm    bb_p   lo   vdd vss bootsw w=32u wc=26u
XCIP1  sum_p  on     cap_cmim w=36.5u l=36.5u
XCIP2  sum_p  on     cap_cmim w=36.5u l=36.5u
XCIP3  sum_p  on     cap_cmim w=36.5u l=36.5u
XCIP4  sum_p  on     cap_cmim w=36.5u l=36.5u
XWBAP  ba_p   vss    cparasitic c=60f
XWTAP  ta_p   vss    cparasitic c=40f
XWSP   sum_p  vss    cparasitic c=180f

* ------------------------------------------------------------------------------
* Summing-node network, negative side
* ------------------------------------------------------------------------------

XCAN1  ta_n   ba_n   cap_cmim w=36.5u l=36.5u
XCAN2  ta_n   ba_n   cap_cmim w=36.5u l=36.5u
XSANS  ta_n   sum_n  hi   lo   vdd vss tgate wn=80u wp=40u
XSANP  ba_n   vrefn  hi   lo   vdd vss tgate wn=24u wp=12u
XCBN1  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XCBN2  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XCBN3  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XCBN4  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XCBN5  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XCBN6  tb_n   bb_n   cap_cmim w=36.5u l=36.5u
XSBNS  tb_n   sum_n  low  lowb  vdd vss tgate wn=160u wp=80u
XBBNC  vcm    bb_n   lo   vdd vss bootsw w=32u wc=26u
XCIN1  sum_n  op     cap_cmim w=36.5u l=36.5u
XCIN2  sum_n  op     cap_cmim w=36.5u l=36.5u
XCIN3  sum_n  op     cap_cmim w=36.5u l=36.5u
XCIN4  sum_n  op     cap_cmim w=36.5u l=36.5u
XWBAN  ba_n   vss    cparasitic c=60f
XWTAN  ta_n   vss    cparasitic c=40f
XWSN   sum_n  vss    cparasitic c=180f

* ------------------------------------------------------------------------------
* X1 loads
* ------------------------------------------------------------------------------

* Cs2 against VCMI, Cff1 against the summer reset, park switch open, the
* wide-range load on VSS while WD is high
XCSP   op     cs_p   cap_cmim w=12.9u l=12.9u
XSCP   cs_p   hi     vcmi   vss    sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCFP   op     ff_p   cap_cmim w=11.5u l=11.5u
XSFP   ff_p   vcm    hi   lo   vdd vss tgate wn=2u wp=2u
XPKP   op     vcm    lo   hi   vdd vss tgate wn=30u wp=30u
XCLP1  op     ld_p   cap_cmim w=36.5u l=36.5u
XCLP2  op     ld_p   cap_cmim w=36.5u l=36.5u
XCLP3  op     ld_p   cap_cmim w=36.5u l=36.5u
XCLP4  op     ld_p   cap_cmim w=36.5u l=36.5u
XSLP   ld_p   lowb    vss    vss    sg13_lv_nmos w=80u l=0.13u ng=8 as=20.4p ad=13.6p ps=124.08u pd=82.72u
XWLP   ld_p   vss    cparasitic c=60f
XWOP   op     vss    cparasitic c=170f

XCSN   on     cs_n   cap_cmim w=12.9u l=12.9u
XSCN   cs_n   hi     vcmi   vss    sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCFN   on     ff_n   cap_cmim w=11.5u l=11.5u
XSFN   ff_n   vcm    hi   lo   vdd vss tgate wn=2u wp=2u
XPKN   on     vcm    lo   hi   vdd vss tgate wn=30u wp=30u
XCLN1  on     ld_n   cap_cmim w=36.5u l=36.5u
XCLN2  on     ld_n   cap_cmim w=36.5u l=36.5u
XCLN3  on     ld_n   cap_cmim w=36.5u l=36.5u
XCLN4  on     ld_n   cap_cmim w=36.5u l=36.5u
XSLN   ld_n   lowb    vss    vss    sg13_lv_nmos w=80u l=0.13u ng=8 as=20.4p ad=13.6p ps=124.08u pd=82.72u
XWLN   ld_n   vss    cparasitic c=60f
XWON   on     vss    cparasitic c=170f

* ------------------------------------------------------------------------------
* DC paths for charge-holding nodes
* ------------------------------------------------------------------------------

* The summing nodes return to VCMI, steered by the output so that the
* operating point sits at zero differential output. The control node returns
* to VBN plus the output common-mode error, as its charge does after the
* reset. Each path is 1 Mohm, which holds the offset from gate leakage of the
* input pairs at ff_hot near a millivolt, in series with 1e12 H, so it is
* open at AC. The sweep starts at 1 kHz because that leakage and the
* junctions of the off switches shunt the charge-holding nodes below it.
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

* The boot capacitors hold each bootstrapped gate 0.8 VDD above its switched
* side. In the settle transient int1's switches keep 0.75 to 0.88 VDD over
* the corners, and across 0.75 to 0.85 VDD the phase margins at ff_hot moved by
* 0.2 deg.
EBAPP  bt_ap  0      vol='v(vrefp)+0.8*vdd'
RBAPP  xbapp.top lb_ap 1meg
LBAPP  lb_ap  bt_ap  1e12
EBBPC  bt_bp  0      vol='v(vcm)+0.8*vdd'
RBBPC  xbbpc.top lb_bp 1meg
LBBPC  lb_bp  bt_bp  1e12
EBBNC  bt_bn  0      vol='v(vcm)+0.8*vdd'
RBBNC  xbbnc.top lb_bn 1meg
LBBNC  lb_bn  bt_bn  1e12

* ------------------------------------------------------------------------------
* Common-mode break
* ------------------------------------------------------------------------------

* XCREF must equal the sense capacitors XC1 and XC2 of svma1.
VTEST  test   0      dc 0 ac 0
XCREF  test   ref    cap_cmim w=10u l=10u
VREF   ref    0      0
FCMC   0      xdut.cmfb vref 2
FCMP   op     0      vref 1
FCMN   on     0      vref 1
IINJC  0      xdut.cmfb dc 0 ac 0

* ------------------------------------------------------------------------------
* Replicas for Vdsat
* ------------------------------------------------------------------------------

* XRTN copies the tail XM5 of svma1 at its own bias. XROUT copies the NMOS
* output XM21 with its quiescent gate and its drain at VCM - 0.35 V, the low
* edge of the swing. Both must follow the sizes in svma1.
ETGN   rtg_n  0      vol='v(xdut.tailgate_n)'
ETDN   rtd_n  0      vol='v(xdut.tail_n)'
XRTN   rtd_n  rtg_n  0      0      sg13_lv_nmos w=135u l=0.5u ng=27 as=23.8p ad=23.8p ps=149.52u pd=149.52u
ETGO   rog    0      vol='v(xdut.fold_n)'
ETDO   rod    0      vol='v(vcm)-0.35'
XROUT  rod    rog    0      0      sg13_lv_nmos w=20u l=1.5u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @n.xrtn.nsg13_lv_nmos[vdss] @n.xrout.nsg13_lv_nmos[vdss]

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let vcmi_v = v(vcmi)
let tail_margin_n_mv = 1000*(v(xdut.tail_n)-@n.xrtn.nsg13_lv_nmos[vdss])
let out_margin_n_mv = 1000*(v(rod)-@n.xrout.nsg13_lv_nmos[vdss])
let idd_ua = -1e6*i(vdd)
echo "vcmi_v = $&vcmi_v"
echo "tail_margin_n_mv = $&tail_margin_n_mv"
echo "out_margin_n_mv = $&out_margin_n_mv"
let vsup = v(vdd)
set vsupply = $&vsup
echo "op point: op $&v(op) ip $&v(ip) cmfb $&v(xdut.cmfb) vbn $&v(vbn) replicas $&v(xbias.rep_n) $&v(xbias.rep_p) idd $&idd_ua uA"

* ------------------------------------------------------------------------------
* Loop gains, wide then low range
* ------------------------------------------------------------------------------

foreach low 0 1
  set range = wide
  if $low > 0
    set range = low
    alter vlows = $vsupply
    alter vlowbs = 0
  end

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
  wrdata lg_dm_{$range}.txt lg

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
  wrdata lg_cm_{$range}.txt lg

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
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @vbrkn[acphase] = 180
  alter @iinjn[acphase] = 180
  let tv = -({$vplot}.v(sum_p)+{$vplot}.v(sum_n))/({$vplot}.v(ip)+{$vplot}.v(in))
  let ib = -(i(vbrkn)+i(vbrkp))
  let ti = (1-ib)/ib
  let lg = (tv*ti-1)/(tv+ti+2)
  wrdata lg_input_cm_{$range}.txt lg
  let peak = vecmax(abs(lg))
  echo "input_cm_peak_{$range} = $&peak"
end
.endc

.end
