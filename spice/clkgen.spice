* ==============================================================================
* clkgen.spice   Non-overlapping phase generator with input registers
* ==============================================================================

* Logic uses minimum length, with PMOS about twice the NMOS width. Junction
* areas follow one finger with 0.34 um ends.

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt clkgen_inv A Y VDD VSS wn=0.5u wp=1u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_inv

* lb lengthens the NMOS on B, which then sets the delay of the falling output
.subckt clkgen_nand2 A B Y VDD VSS wn=0.7u wp=1u lb=0.13u
XMN1 Y     A stack VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 stack B VSS   VSS sg13_lv_nmos w={wn} l={lb}  as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 Y     A VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 Y     B VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nand2

* lc lengthens the NMOS on C, as lb above
.subckt clkgen_nand3 A B C Y VDD VSS wn=1u wp=2u lc=0.13u
XMN1 Y     A upper VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 upper B lower VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN3 lower C VSS   VSS sg13_lv_nmos w={wn} l={lc}  as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 Y     A VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 Y     B VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP3 Y     C VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nand3

.subckt clkgen_nor2 A B Y VDD VSS wn=0.5u wp=2u
XMN1 Y     A VSS   VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 Y     B VSS   VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 stack A VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 Y     B stack VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nor2

* Y = not ((A or B) and C), lc as lb above
.subckt clkgen_oai21 A B C Y VDD VSS wn=0.7u wp=2u lc=0.13u
XMN1 Y     A lower VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 Y     B lower VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN3 lower C VSS   VSS sg13_lv_nmos w={wn} l={lc}  as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 stack A VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 Y     B stack VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP3 Y     C VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_oai21

* Y = not (A and B or C or D)
.subckt clkgen_aoi211 A B C D Y VDD VSS wn=0.7u wp=3u
XMN1 Y     A stack VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 stack B VSS   VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN3 Y     C VSS   VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN4 Y     D VSS   VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 upper A VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 upper B VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP3 inner C upper VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP4 Y     D inner VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_aoi211

* Transmission gate, on while CK is high. Minimum size, since the register
* outputs change once a period at most.
.subckt clkgen_pass A Y CK CKB VDD VSS
XMN Y CK  A VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP Y CKB A VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends clkgen_pass

* Static latch, transparent while CK is high. S follows D and is held by a weak
* keeper, QB is its inverse.
.subckt clkgen_latch D S QB CK CKB VDD VSS wn=0.5u wp=1u
XPASS D  S  CK  CKB VDD VSS clkgen_pass
XMN1  QB S  VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1  QB S  VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
* keeper, W/L 0.15 so that the transmission gate overwrites it at every corner
XMN2  S  QB VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2  S  QB VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends clkgen_latch

* Non-inverting delay. A starved long-channel inverter charges the gate of a
* long restoring inverter, whose NMOS and PMOS act as one gate-oxide capacitor
* to each rail, so rising and falling edges are delayed alike.
.subckt clkgen_delay A Y VDD VSS wr=4.5u lr=0.7u
* NMOS W/L 0.3, PMOS four times wider to match its edge
XMN1 slow A    VSS VSS sg13_lv_nmos w=0.3u     l=1u   as=0.102p     ad=0.102p     ps=1.28u             pd=1.28u
XMP1 slow A    VDD VDD sg13_lv_pmos w=1.2u     l=1u   as=0.408p     ad=0.408p     ps=3.08u             pd=3.08u
* gate area sets the delay, width the edge it gives the gates of its side
XMN2 Y    slow VSS VSS sg13_lv_nmos w={wr}     l={lr} as={wr*0.34u} ad={wr*0.34u} ps={2*(wr+0.34u)}   pd={2*(wr+0.34u)}
XMP2 Y    slow VDD VDD sg13_lv_pmos w={2*wr}   l={lr} as={wr*0.68u} ad={wr*0.68u} ps={2*(2*wr+0.34u)} pd={2*(2*wr+0.34u)}
.ends clkgen_delay

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------

.subckt clkgen CLK EN RANGE D P1 P1B P1E P1EB P2 P2B P2E P2EB P1L P1LB P2L P2LB
+ P1EW P1EWB DP DPB DN DNB EN1 EN1B EN2 EN2B STROBE RST RSTB PK2 PK2B
+ SR SRB DOUT WD WDB VDD VSS

* ------------------------------------------------------------------------------
* Registers
* ------------------------------------------------------------------------------

XCKB   CLK        clock_b             VDD VSS clkgen_inv
XCWCK  clock_b    VSS                 cparasitic c=10f

* enable register, its slave gives run, low in reset
XENM   EN        enable_m  enable_mb  clock_b CLK     VDD VSS clkgen_latch
XENS   enable_mb enable_s  run        CLK     clock_b VDD VSS clkgen_latch wn=1u wp=2u

* Gate capacitance to VDD pulls the slave up with the supply ramp, so the
* generator starts in reset. Without it the slave powered up either way, and a
* comparator evaluating during the ramp stopped the run at its metastable point.
XMPU   VDD       enable_s  VDD        VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* run also carries its wire to ground. Without it the gates on run coupled it
* up with the supply and the generator powered up running, with P2 high.
XCWRN  run       VSS                  cparasitic c=40f

* The reset of plates and outputs waits for P2 to end. Taken at the clock
* edge directly, it overlapped the last 2 ns of P2 and pulled X1 while the
* integrator was still settling, which moved the last step before a reset
* by 80 mV at tt.
XRST   run P2     RST                 VDD VSS clkgen_nor2  wn=1u   wp=4u
XRSTB  RST        RSTB                VDD VSS clkgen_inv   wn=2u   wp=4u

* RANGE is sampled on the rising edge like EN, but its slave passes data only
* while CLK is high and P2 is low, from the end of P2 to the falling edge. It
* takes the new value in the gap after P2, where P1L, P2L and P1E are all off,
* so a range change never cuts a phase short or joins a summing node to VCMI
* through units B to D. In reset P2 stays low and the slave follows the clock.
XRGM   RANGE     range_m   range_mb   clock_b CLK     VDD VSS clkgen_latch
XRGP   range_mb  range_p              CLK     clock_b VDD VSS clkgen_pass
XRGS   range_p   rlb       rl         P2B     P2      VDD VSS clkgen_latch
XCWRL  rl        VSS                  cparasitic c=10f
XCWRB  rlb       VSS                  cparasitic c=10f

* static range lines for the wide-range load of the first integrator
XWD    rl         WD                  VDD VSS clkgen_inv   wn=1u   wp=2u
XWDB   WD         WDB                 VDD VSS clkgen_inv   wn=1u   wp=2u

* decision input
XDQB   D          dqb                 VDD VSS clkgen_inv

* ------------------------------------------------------------------------------
* Non-overlap generator
* ------------------------------------------------------------------------------

* Each side starts only after the other's loaded complement has risen. Reset
* holds both sides off, so the generator parks in the gap with every phase
* low and every bootstrap capacitor charges. The first P1 starts once run
* rises after the clock edge that takes EN. The long NMOS on the complement
* input slows only the start of a side, which sets the enable lag and adds to
* the gap.
XN1B   CLK run P2B n1b                VDD VSS clkgen_nand3 wn=1.4u wp=2u lc=0.5u
XN2B   clock_b run P1B n2b            VDD VSS clkgen_nand3 wn=1.4u wp=2u lc=0.5u

* The delays set the gap and the early-phase lead. They use long channels,
* which vary less over corners than the gates. r1 and r2 are the complements of
* P1 and P2 and drive every gate of their side.
XDA    n1b        r1                  VDD VSS clkgen_delay
XDB    n2b        r2                  VDD VSS clkgen_delay

* ------------------------------------------------------------------------------
* First phase
* ------------------------------------------------------------------------------

* Each pair has one gate driving its line and one inverter for the complement.
* The inverter is sized well above the gate, which keeps the skew down.

* drivers for 0.4 pF, under 1 ns edges at ss_cold
XP1    r1         P1                  VDD VSS clkgen_inv   wn=6u   wp=12u
XP1B   P1         P1B                 VDD VSS clkgen_inv   wn=10u  wp=20u

XP1E   n1b r1     P1E                 VDD VSS clkgen_nor2  wn=5u   wp=14u
XP1EB  P1E        P1EB                VDD VSS clkgen_inv   wn=8u   wp=16u

* range gating, 0.15 pF
XP1L   r1 rlb     P1L                 VDD VSS clkgen_nor2  wn=1.5u wp=6u
XP1LB  P1L        P1LB                VDD VSS clkgen_inv   wn=3u   wp=6u

XP1EWB P1E rlb    P1EWB               VDD VSS clkgen_nor2  wn=1.5u wp=6u
XP1EW  P1EWB      P1EW                VDD VSS clkgen_inv   wn=3u   wp=6u

* EN1B is gated by started, which the first P1 sets and run clears, to keep
* EN1 low as reset ends. Gated by run, EN1 pulsed to full swing for 0.3 ns at
* tt, because run reached EN1B before n1b fell through its long NMOS.
XSTB   P1 started run started_b       VDD VSS clkgen_oai21
XST    started_b  started             VDD VSS clkgen_inv   wn=1u   wp=2u

* first amplifier, on from the end of P1 until n1b falls, off in reset, 0.1 pF
XEN1B  n1b P1B started EN1B           VDD VSS clkgen_nand3 wn=3u   wp=2.8u
XEN1   EN1B       EN1                 VDD VSS clkgen_inv   wn=2u   wp=4u

* Comparator evaluates from the fall of P1E to the fall of P2E, and the
* set-reset latch holds the decision through the rest of P2. A StrongARM still
* evaluating at the edge of P2 flipped a 4 mV decision in the whole-modulator
* run. STROBE takes the clock directly, so the enable lag in n1b does not
* reach it. Reset holds it low, since P1E no longer does.
XSTR   CLK P2EB P1E RST STROBE        VDD VSS clkgen_aoi211 wn=1u  wp=4u

* ------------------------------------------------------------------------------
* Second phase
* ------------------------------------------------------------------------------

XP2    r2         P2                  VDD VSS clkgen_inv   wn=6u   wp=12u
XP2B   P2         P2B                 VDD VSS clkgen_inv   wn=10u  wp=20u

XP2E   n2b r2     P2E                 VDD VSS clkgen_nor2  wn=5u   wp=14u
XP2EB  P2E        P2EB                VDD VSS clkgen_inv   wn=8u   wp=16u

XP2L   r2 rlb     P2L                 VDD VSS clkgen_nor2  wn=1.5u wp=6u
XP2LB  P2L        P2LB                VDD VSS clkgen_inv   wn=3u   wp=6u

* DAC selects
XDP    r2 dqb     DP                  VDD VSS clkgen_nor2  wn=1.5u wp=6u
XDPB   DP         DPB                 VDD VSS clkgen_inv   wn=3u   wp=6u

XDN    r2 D       DN                  VDD VSS clkgen_nor2  wn=1.5u wp=6u
XDNB   DN         DNB                 VDD VSS clkgen_inv   wn=3u   wp=6u

* parking and summer reset, held on in reset, 0.1 pF
XPK2   r2 run     PK2                 VDD VSS clkgen_nand2 wn=2u   wp=2.8u
XPK2B  PK2        PK2B                VDD VSS clkgen_inv   wn=2u   wp=4u

XSRB   P2E RST    SRB                 VDD VSS clkgen_nor2  wn=1u   wp=4u
XSR    SRB        SR                  VDD VSS clkgen_inv   wn=2u   wp=4u

* second amplifier, on from the end of P2 until n2b falls, off in reset
XEN2B  n2b PK2B   EN2B                VDD VSS clkgen_nand2 wn=2u   wp=2.8u
XEN2   EN2B       EN2                 VDD VSS clkgen_inv   wn=2u   wp=4u

* ------------------------------------------------------------------------------
* Bitstream output
* ------------------------------------------------------------------------------

XDOUT  dqb RST    DOUT                VDD VSS clkgen_nor2  wn=1u   wp=4u

.ends clkgen
