* ==============================================================================
* int1.spice   First integrator with range-select sampling array
* ==============================================================================

* Unit A (Cu) samples the input in P1 and is the DAC capacitor in P2. Units B
* to D join it on the low range only. Top plates face the summing nodes, and
* P1E opens them before P1 opens the input side (bottom-plate sampling).

.subckt int1 INP INN VREFP VREFN VCM VCMI X1P X1N
+ P1 P1B P1E P1EB P2 P2B P1LB P2L P2LB P1EW P1EWB
+ DP DPB DN DNB EN1 EN1B RST RSTB WD WDB VBN VBP VDD VSS

* ------------------------------------------------------------------------------
* Array, positive side
* ------------------------------------------------------------------------------

* Cu = 4 pF, each unit two 2 pF halves as drawn, so every half keeps its
* own mismatch and the netlist matches the layout device for device
XCAP1  TAP  BAP  cap_cmim w=36.5u l=36.5u
XCAP2  TAP  BAP  cap_cmim w=36.5u l=36.5u
XCBP1  TBP  BBP  cap_cmim w=36.5u l=36.5u
XCBP2  TBP  BBP  cap_cmim w=36.5u l=36.5u
XCBP3  TBP  BBP  cap_cmim w=36.5u l=36.5u
XCBP4  TBP  BBP  cap_cmim w=36.5u l=36.5u
XCBP5  TBP  BBP  cap_cmim w=36.5u l=36.5u
XCBP6  TBP  BBP  cap_cmim w=36.5u l=36.5u

* Input sides and the VCM returns are bootstrapped, because a transmission
* gate near mid-rail at ss_cold barely conducts (16 kOhm for 10/20 um), which
* left a -2.86 % low-to-wide ratio error. At ss_cold R_on*C is 0.68 to 0.96 ns
* for unit A and 0.50 to 0.65 ns for units B to D from 0.36 to 0.84 V of input,
* and 0.37 ns on the returns.
XBAP1  INP   BAP   P1B   VDD VSS bootsw w=8u  wc=16u
XBBP1  INP   BBP   P1LB  VDD VSS bootsw w=24u wc=22u
XBBPC  VCM   BBP   P2B   VDD VSS bootsw w=32u wc=26u

* DAC levels. VREFP at 0.84 V leaves a transmission gate almost off at
* ss_cold (3.2 ns of R_on*C for 20/40 um), so its switch is bootstrapped too.
XBAPP  VREFP BAP   DPB   VDD VSS bootsw w=16u wc=20u
XSAPN  BAP  VREFN DN   DNB   VDD VSS tgate wn=24u wp=12u

* summing-node side, NMOS-heavy because mid-rail PMOS is weak at ss_cold
XSAPE  TAP  VCMI  P1E  P1EB  VDD VSS tgate wn=48u  wp=16u
XSBPE  TBP  VCMI  P1EW P1EWB VDD VSS tgate wn=144u wp=48u
XSAPS  TAP  SUMP  P2   P2B   VDD VSS tgate wn=80u  wp=40u
XSBPS  TBP  SUMP  P2L  P2LB  VDD VSS tgate wn=160u wp=80u

* Reset holds every plate and X1, since every phase is low then
XRAPB  BAP  VCM   RST  RSTB  VDD VSS tgate wn=2u wp=2u
XRBPB  BBP  VCM   RST  RSTB  VDD VSS tgate wn=2u wp=2u
XRAPT  TAP  VCMI  RST  RSTB  VDD VSS tgate wn=2u wp=1u
XRBPT  TBP  VCMI  RST  RSTB  VDD VSS tgate wn=2u wp=1u
XRXP   X1P  VCM   RST  RSTB  VDD VSS tgate wn=10u wp=10u

* ------------------------------------------------------------------------------
* Array, negative side
* ------------------------------------------------------------------------------

XCAN1  TAN  BAN  cap_cmim w=36.5u l=36.5u
XCAN2  TAN  BAN  cap_cmim w=36.5u l=36.5u
XCBN1  TBN  BBN  cap_cmim w=36.5u l=36.5u
XCBN2  TBN  BBN  cap_cmim w=36.5u l=36.5u
XCBN3  TBN  BBN  cap_cmim w=36.5u l=36.5u
XCBN4  TBN  BBN  cap_cmim w=36.5u l=36.5u
XCBN5  TBN  BBN  cap_cmim w=36.5u l=36.5u
XCBN6  TBN  BBN  cap_cmim w=36.5u l=36.5u

XBAN1  INN   BAN   P1B   VDD VSS bootsw w=8u  wc=16u
XBBN1  INN   BBN   P1LB  VDD VSS bootsw w=24u wc=22u
XBBNC  VCM   BBN   P2B   VDD VSS bootsw w=32u wc=26u

XSANP  BAN  VREFN DP   DPB   VDD VSS tgate wn=24u wp=12u
XBANN  VREFP BAN   DNB   VDD VSS bootsw w=16u wc=20u

XSANE  TAN  VCMI  P1E  P1EB  VDD VSS tgate wn=48u  wp=16u
XSBNE  TBN  VCMI  P1EW P1EWB VDD VSS tgate wn=144u wp=48u
XSANS  TAN  SUMN  P2   P2B   VDD VSS tgate wn=80u  wp=40u
XSBNS  TBN  SUMN  P2L  P2LB  VDD VSS tgate wn=160u wp=80u

XRANB  BAN  VCM   RST  RSTB  VDD VSS tgate wn=2u wp=2u
XRBNB  BBN  VCM   RST  RSTB  VDD VSS tgate wn=2u wp=2u
XRANT  TAN  VCMI  RST  RSTB  VDD VSS tgate wn=2u wp=1u
XRBNT  TBN  VCMI  RST  RSTB  VDD VSS tgate wn=2u wp=1u
XRXN   X1N  VCM   RST  RSTB  VDD VSS tgate wn=10u wp=10u

* ------------------------------------------------------------------------------
* Integrating capacitors and amplifier
* ------------------------------------------------------------------------------

* Cint1 = 2 Cu = 8 pF, a1 = 0.5
XCIP1  SUMP X1P  cap_cmim w=36.5u l=36.5u
XCIP2  SUMP X1P  cap_cmim w=36.5u l=36.5u
XCIP3  SUMP X1P  cap_cmim w=36.5u l=36.5u
XCIP4  SUMP X1P  cap_cmim w=36.5u l=36.5u
XCIN1  SUMN X1N  cap_cmim w=36.5u l=36.5u
XCIN2  SUMN X1N  cap_cmim w=36.5u l=36.5u
XCIN3  SUMN X1N  cap_cmim w=36.5u l=36.5u
XCIN4  SUMN X1N  cap_cmim w=36.5u l=36.5u

* the positive-side charge enters the inverting input, so X1P follows INP
XAMP   SUMN SUMP X1P X1N EN1 EN1B VBN VBP VCM VDD VSS svma1

* ------------------------------------------------------------------------------
* Wide-range load
* ------------------------------------------------------------------------------

* 8 pF per side as four 2 pF halves. On the wide range WD ties the bottom
* plates to VSS, which spreads the sampled noise of svma1 over a larger load.
* On the low range they float and the load hangs on X1 through its small
* bottom-plate parasitic alone, so low-range settling does not carry it. X1
* parks at VCM in P1, which empties the load every period. The switch sits at
* VSS, where its gate at VDD conducts well at every corner, whereas a switch
* to VCM would barely conduct at ss_cold.
XCLP1  X1P  LDP  cap_cmim w=36.5u l=36.5u
XCLP2  X1P  LDP  cap_cmim w=36.5u l=36.5u
XCLP3  X1P  LDP  cap_cmim w=36.5u l=36.5u
XCLP4  X1P  LDP  cap_cmim w=36.5u l=36.5u
XCLN1  X1N  LDN  cap_cmim w=36.5u l=36.5u
XCLN2  X1N  LDN  cap_cmim w=36.5u l=36.5u
XCLN3  X1N  LDN  cap_cmim w=36.5u l=36.5u
XCLN4  X1N  LDN  cap_cmim w=36.5u l=36.5u
XSLP   LDP  WD   VSS  VSS  sg13_lv_nmos w=80u l=0.13u ng=8 as=20.4p ad=13.6p ps=124.08u pd=82.72u  ; wide, its resistance adds to the sampled noise
XSLN   LDN  WD   VSS  VSS  sg13_lv_nmos w=80u l=0.13u ng=8 as=20.4p ad=13.6p ps=124.08u pd=82.72u

* ------------------------------------------------------------------------------
* Reset and parking
* ------------------------------------------------------------------------------

* X1 is parked at VCM through all of P1, which moves the sampled charge
* onward through Cs2 and Cff1, so the output carries no series switch.
XPKP   X1P  VCM   P1   P1B   VDD VSS tgate wn=30u wp=30u
XPKN   X1N  VCM   P1   P1B   VDD VSS tgate wn=30u wp=30u
XRSP   SUMP VCMI  RST  RSTB  VDD VSS tgate wn=2u  wp=1u
XRSN   SUMN VCMI  RST  RSTB  VDD VSS tgate wn=2u  wp=1u


* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Ground parts of the drawn int1's extraction, rounded up. The layout's own
* extraction replaces them wherever int1 is simulated from its layout, and
* its LVS netlist is this file without them.
XWBAP  BAP  VSS cparasitic c=60f
XWBAN  BAN  VSS cparasitic c=60f
XWBBP  BBP  VSS cparasitic c=180f
XWBBN  BBN  VSS cparasitic c=180f
XWTAP  TAP  VSS cparasitic c=40f
XWTAN  TAN  VSS cparasitic c=40f
XWTBP  TBP  VSS cparasitic c=60f
XWTBN  TBN  VSS cparasitic c=60f
XWSP   SUMP VSS cparasitic c=180f
XWSN   SUMN VSS cparasitic c=180f
XWXP   X1P  VSS cparasitic c=140f
XWXN   X1N  VSS cparasitic c=140f
XWLP   LDP  VSS cparasitic c=60f
XWLN   LDN  VSS cparasitic c=60f
.ends int1
