noise_low: in-band noise estimate of the first integrator, low range
* ==============================================================================
* noise_low.sp   First-integrator noise estimate, low range
* ==============================================================================

* ngspice has no periodic noise analysis, so the figure is an estimate from
* .noise with each phase's network held in its on state. Both white integrals
* run to 1 GHz, far past every bandwidth, which gives the variance of the
* sample taken as the phase ends. A sample folds evenly over fs/2, so its
* in-band part is the variance divided by OSR = 128.
*
* P2: svma1 integrating with unit A on VREFP and units B to D on VCM, all
* four joined to the summing node, the X1 loads in and the wide-range load
* switched off. The low range puts 4 Cu of input charge on Cint1 = 2 Cu, so
* the X1 noise is referred to the input by 2.
* P1: units A to D sampling through the 100 ohm source and their input
* switches, with their top plates on VCMI. The charge noise of the four
* units, weighted by their capacitance, is input-referred as is.
* The two add as the root sum of squares.
*
* Flicker does not fold. A slow error at SVMA1's input enters the charge of
* every P2 as Cs times that error, so the flicker on X1 from 100 Hz to 20 kHz
* is referred to the input by the low-frequency noise gain from SVMA1's input
* (VGNP driven by ac) rather than by the charge gain of the white part. Only
* the flicker entries of the summary are kept. The 1/f^2 rise below 1 kHz
* from gate current integrated on Cint1 is left out, because the clocked
* circuit samples that current every period (S_i*T^2/Cs^2 at the input,
* under 0.1 uV in band). meas.noise adds the parts.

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

* phase levels, low range
VONS   on_s   0      {vdd}
RON    on_s   hi     50
VOFFS  off_s  0      0
ROFF   off_s  lo     50

XBIAS  ibias  vbn    vbp    vcmi   vdd    vss    bias

* ==============================================================================
* P2 network
* ==============================================================================

XDUT   gin_p  sum_n  op     on     hi     lo     vbn    vbp    vcm    vdd    vss    svma1

* ac 1 on VGNP gives the noise gain from SVMA1's input to X1. With gin_p as
* its positive node the operating point of noise_low failed at tt. At ff_hot
* leakage at the summing nodes lifts the continuous-time gain below about
* 1 kHz (3.13 at 100 Hz on the wide range), which the clocked circuit resets
* every period, so meas.noise reads the gain over the top decade of the band.
VGNP   sum_p  gin_p  dc 0 ac 0

* ------------------------------------------------------------------------------
* Summing nodes, positive side
* ------------------------------------------------------------------------------

* unit A on VREFP, units B to D on VCM, all four on the summing node,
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
XSBPS  tb_p   sum_p  hi   lo   vdd vss tgate wn=160u wp=80u
XBBPC  vcm    bb_p   lo   vdd vss bootsw w=32u wc=26u
XCIP1  sum_p  on     cap_cmim w=36.5u l=36.5u
XCIP2  sum_p  on     cap_cmim w=36.5u l=36.5u
XCIP3  sum_p  on     cap_cmim w=36.5u l=36.5u
XCIP4  sum_p  on     cap_cmim w=36.5u l=36.5u
XWBAP  ba_p   vss    cparasitic c=60f
XWTAP  ta_p   vss    cparasitic c=40f
XWBBP  bb_p   vss    cparasitic c=180f
XWTBP  tb_p   vss    cparasitic c=60f
XWSP   sum_p  vss    cparasitic c=180f

* ------------------------------------------------------------------------------
* Summing nodes, negative side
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
XSBNS  tb_n   sum_n  hi   lo   vdd vss tgate wn=160u wp=80u
XBBNC  vcm    bb_n   lo   vdd vss bootsw w=32u wc=26u
XCIN1  sum_n  op     cap_cmim w=36.5u l=36.5u
XCIN2  sum_n  op     cap_cmim w=36.5u l=36.5u
XCIN3  sum_n  op     cap_cmim w=36.5u l=36.5u
XCIN4  sum_n  op     cap_cmim w=36.5u l=36.5u
XWBAN  ba_n   vss    cparasitic c=60f
XWTAN  ta_n   vss    cparasitic c=40f
XWBBN  bb_n   vss    cparasitic c=180f
XWTBN  tb_n   vss    cparasitic c=60f
XWSN   sum_n  vss    cparasitic c=180f

* ------------------------------------------------------------------------------
* X1 loads
* ------------------------------------------------------------------------------

* Cs2 against VCMI, Cff1 against the summer reset, park switch open, the
* wide-range load switched off
XCSP   op     cs_p   cap_cmim w=12.9u l=12.9u
XSCP   cs_p   hi     vcmi   vss    sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCFP   op     ff_p   cap_cmim w=11.5u l=11.5u
XSFP   ff_p   vcm    hi   lo   vdd vss tgate wn=2u wp=2u
XPKP   op     vcm    lo   hi   vdd vss tgate wn=30u wp=30u
XCLP1  op     ld_p   cap_cmim w=36.5u l=36.5u
XCLP2  op     ld_p   cap_cmim w=36.5u l=36.5u
XCLP3  op     ld_p   cap_cmim w=36.5u l=36.5u
XCLP4  op     ld_p   cap_cmim w=36.5u l=36.5u
XSLP   ld_p   lo     vss    vss    sg13_lv_nmos w=80u l=0.13u ng=8 as=20.4p ad=13.6p ps=124.08u pd=82.72u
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
XSLN   ld_n   lo     vss    vss    sg13_lv_nmos w=80u l=0.13u ng=8 as=20.4p ad=13.6p ps=124.08u pd=82.72u
XWLN   ld_n   vss    cparasitic c=60f
XWON   on     vss    cparasitic c=170f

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
RDCC   xdut.cmfb lp_c 1meg
LDCC   lp_c   dc_c   1e12

* The boot capacitors hold each bootstrapped gate 0.8 VDD above its switched
* side. In the settle transient int1's switches keep 0.75 to 0.88 VDD over
* the corners, and across 0.75 to 0.85 VDD the estimate at ff_hot moved by
* 0.01 uV.
EBAPP  bt_ap  0      vol='v(vrefp)+0.8*vdd'
RBAPP  xbapp.top lb_ap 1meg
LBAPP  lb_ap  bt_ap  1e12
EBBPC  bt_bp  0      vol='v(vcm)+0.8*vdd'
RBBPC  xbbpc.top lb_bp 1meg
LBBPC  lb_bp  bt_bp  1e12
EBBNC  bt_bn  0      vol='v(vcm)+0.8*vdd'
RBBNC  xbbnc.top lb_bn 1meg
LBBNC  lb_bn  bt_bn  1e12

* ==============================================================================
* P1 network
* ==============================================================================

* Units A to D sample the input through the bench source and their input
* switches, with the top plates on VCMI. EQ gives the differential charge
* of the four units over 4 Cu as a voltage.
VINS   in_s   0      dc {vdd/2} ac 1
RINP   in_s   sin_p  100
RINN   in_s   sin_n  100
XBMP1  sin_p  sb_p   lo   vdd vss bootsw w=8u  wc=16u
XBMN1  sin_n  sb_n   lo   vdd vss bootsw w=8u  wc=16u
XSMP2  st_p   sb_p   cap_cmim w=36.5u l=36.5u
XSMP3  st_p   sb_p   cap_cmim w=36.5u l=36.5u
XSMN2  st_n   sb_n   cap_cmim w=36.5u l=36.5u
XSMN3  st_n   sb_n   cap_cmim w=36.5u l=36.5u
XSMPE  st_p   vcmi   hi   lo   vdd vss tgate wn=48u wp=16u
XSMNE  st_n   vcmi   hi   lo   vdd vss tgate wn=48u wp=16u
XWSBP  sb_p   vss    cparasitic c=60f
XWSBN  sb_n   vss    cparasitic c=60f
XWSTP  st_p   vss    cparasitic c=10f
XWSTN  st_n   vss    cparasitic c=10f

XBMP2  sin_p  sbb_p  lo   vdd vss bootsw w=24u wc=22u
XBMN2  sin_n  sbb_n  lo   vdd vss bootsw w=24u wc=22u
XSBP1  stb_p  sbb_p  cap_cmim w=36.5u l=36.5u
XSBP2  stb_p  sbb_p  cap_cmim w=36.5u l=36.5u
XSBP3  stb_p  sbb_p  cap_cmim w=36.5u l=36.5u
XSBP4  stb_p  sbb_p  cap_cmim w=36.5u l=36.5u
XSBP5  stb_p  sbb_p  cap_cmim w=36.5u l=36.5u
XSBP6  stb_p  sbb_p  cap_cmim w=36.5u l=36.5u
XSBN1  stb_n  sbb_n  cap_cmim w=36.5u l=36.5u
XSBN2  stb_n  sbb_n  cap_cmim w=36.5u l=36.5u
XSBN3  stb_n  sbb_n  cap_cmim w=36.5u l=36.5u
XSBN4  stb_n  sbb_n  cap_cmim w=36.5u l=36.5u
XSBN5  stb_n  sbb_n  cap_cmim w=36.5u l=36.5u
XSBN6  stb_n  sbb_n  cap_cmim w=36.5u l=36.5u
XSMPW  stb_p  vcmi   hi   lo   vdd vss tgate wn=144u wp=48u
XSMNW  stb_n  vcmi   hi   lo   vdd vss tgate wn=144u wp=48u
XWSBBP sbb_p  vss    cparasitic c=180f
XWSBBN sbb_n  vss    cparasitic c=180f
XWSTBP stb_p  vss    cparasitic c=60f
XWSTBN stb_n  vss    cparasitic c=60f

EQ     q      0      vol='0.25*(v(st_p)-v(sb_p)-v(st_n)+v(sb_n)) + 0.75*(v(stb_p)-v(sbb_p)-v(stb_n)+v(sbb_n))'

* boot charge as in the P2 network
EBMP1  bt_mp  0      vol='v(sin_p)+0.8*vdd'
RBMP1  xbmp1.top lb_mp 1meg
LBMP1  lb_mp  bt_mp  1e12
EBMN1  bt_mn  0      vol='v(sin_n)+0.8*vdd'
RBMN1  xbmn1.top lb_mn 1meg
LBMN1  lb_mn  bt_mn  1e12
RBMP2  xbmp2.top lb_mp2 1meg
LBMP2  lb_mp2 bt_mp  1e12
RBMN2  xbmn2.top lb_mn2 1meg
LBMN2  lb_mn2 bt_mn  1e12

* Every node gets 1e12 ohm to ground. Without it the operating point failed
* at ss_cold once the load switch was widened, while the estimate at tt and
* ff_hot came out the same with and without it.
.options rshunt=1e12

.control
set num_threads=1

* ------------------------------------------------------------------------------
* P2 network, folded white noise
* ------------------------------------------------------------------------------

noise v(op,on) vrps dec 20 1k 1g 1
setplot noise2
let x1_uv = 1e6*onoise_total
let p2_uv = x1_uv/2/sqrt(128)
echo "p2 network, X1 total: $&x1_uv uV rms, input-referred in band: $&p2_uv uV"
echo "noise_p2_uv = $&p2_uv"
set p2_held = "$&p2_uv"

* ------------------------------------------------------------------------------
* P2 network, in-band flicker and noise gain
* ------------------------------------------------------------------------------

noise v(op,on) vrps dec 20 100 20k 1
setplot noise4
print all > p2_band.txt

alter @vrps[acmag] = 0
alter @vgnp[acmag] = 1
ac dec 10 100 20k
let gain = v(op) - v(on)
set wr_singlescale
set wr_vecnames
wrdata gain.txt gain

* ------------------------------------------------------------------------------
* P1 network
* ------------------------------------------------------------------------------

reset
noise v(q) vins dec 20 1k 1g 1
setplot noise6
let p1_uv = 1e6*onoise_total/sqrt(128)
echo "noise_p1_uv = $&p1_uv"

* ------------------------------------------------------------------------------
* Folded white estimate
* ------------------------------------------------------------------------------

let noise_white_uv = sqrt(p1_uv^2 + $p2_held^2)
print noise_white_uv > white.txt
.endc

.end
