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

.subckt clkgen_nand2 A B Y VDD VSS wn=0.7u wp=1u
XMN1 Y     A stack VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 stack B VSS   VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 Y     A VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 Y     B VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nand2

.subckt clkgen_nor2 A B Y VDD VSS wn=0.5u wp=2u
XMN1 Y     A VSS   VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 Y     B VSS   VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 stack A VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 Y     B stack VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nor2

.subckt clkgen_nor3 A B C Y VDD VSS wn=0.5u wp=3u
XMN1 Y      A VSS    VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 Y      B VSS    VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN3 Y      C VSS    VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 stack1 A VDD    VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 stack2 B stack1 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP3 Y      C stack2 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nor3

* Y = not (A and B or C)
.subckt clkgen_aoi21 A B C Y VDD VSS wn=0.7u wp=2u
XMN1 Y     A stack VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 stack B VSS   VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN3 Y     C VSS   VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 upper A VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 upper B VDD   VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP3 Y     C upper VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_aoi21

* Y = not (A and B or C and D)
.subckt clkgen_aoi22 A B C D Y VDD VSS wn=0.7u wp=2u
XMN1 Y      A stack1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 stack1 B VSS    VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN3 Y      C stack2 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN4 stack2 D VSS    VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 upper  A VDD    VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 upper  B VDD    VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP3 Y      C upper  VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP4 Y      D upper  VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_aoi22

* Static latch, transparent while CK is high. QB is the inverted data, Q the
* feedback copy of the data.
.subckt clkgen_latch D QB Q CK CKB VDD VSS
* minimum transmission gates, the register outputs change once a period at most
XMN1 store CK  D VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 store CKB D VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINV store QB VDD VSS clkgen_inv
XFB  QB    Q  VDD VSS clkgen_inv
XMN2 store CKB Q VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 store CK  Q VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends clkgen_latch

* Non-inverting delay. A starved long-channel inverter charges two gate-oxide
* capacitors, one to each rail, so rising and falling edges are delayed alike.
.subckt clkgen_delay A Y VDD VSS wc=2u
* NMOS W/L 0.3, PMOS four times wider to match its edge
XMN1 slow A    VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 slow A    VDD VDD sg13_lv_pmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 2 um length, where the threshold is lowest and the gate stays inverted
XMCN VSS  slow VSS VSS sg13_lv_nmos w={wc} l=2u as={wc*0.34u} ad={wc*0.34u} ps={2*(wc+0.34u)} pd={2*(wc+0.34u)}
XMCP VDD  slow VDD VDD sg13_lv_pmos w={wc} l=2u as={wc*0.34u} ad={wc*0.34u} ps={2*(wc+0.34u)} pd={2*(wc+0.34u)}
* restores the edge and drives a tap with several gates
XOUT slow Y    VDD VSS clkgen_inv wn=1u wp=2u
.ends clkgen_delay

* Short non-inverting delay from a long-channel inverter alone
.subckt clkgen_lag A Y VDD VSS
XMN1 slow A VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 slow A VDD VDD sg13_lv_pmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XOUT slow Y VDD VSS clkgen_inv wn=1u wp=2u
.ends clkgen_lag

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------

.subckt clkgen CLK EN RANGE D P1 P1B P1E P1EB P2 P2B P2E P2EB P1L P1LB P2L P2LB
+ P1EW P1EWB P2W P2WB DP DPB DN DNB EN1 EN1B EN2 EN2B STROBE RST RSTB PK2 PK2B
+ SR SRB DOUT VDD VSS

* ------------------------------------------------------------------------------
* Clock buffer and registers
* ------------------------------------------------------------------------------

XCKB   CLK        clock_b             VDD VSS clkgen_inv
XCK    clock_b    clock               VDD VSS clkgen_inv   wn=1u   wp=2u
XCWCK  clock      VSS                 cparasitic c=10f

* enable register
XENM   EN         enable_mb enable_m  clock_b clock   VDD VSS clkgen_latch
XENS   enable_mb  enr       enable_s  clock   clock_b VDD VSS clkgen_latch
XRSTI  enr        reset               VDD VSS clkgen_inv
XCWRS  reset      VSS                 cparasitic c=10f

* RANGE is sampled on the rising edge like EN, but the slave opens only in the
* gap after P2 (n1 high while on1 is still high), where P1L, P2L and P1E are all
* off. A range change then never cuts a phase short or joins a summing node to
* VCMI through units B to D. In reset the slave follows the clock.
XRGM   RANGE      range_mb  range_m   clock_b clock    VDD VSS clkgen_latch
XRGS   range_mb   rl        rlb       window  window_b VDD VSS clkgen_latch
XWINB  on1 n1 reset clock window_b    VDD VSS clkgen_aoi22
XWIN   window_b   window              VDD VSS clkgen_inv
XCWRL  rl         VSS                 cparasitic c=10f
XCWRB  rlb        VSS                 cparasitic c=10f

* decision input
XDQB   D          dqb                 VDD VSS clkgen_inv

* ------------------------------------------------------------------------------
* Non-overlap generator
* ------------------------------------------------------------------------------

* The gated clock is held high in reset, which parks the generator in P1.
XG0    clock reset gate_b             VDD VSS clkgen_nor2
XG1    gate_b     gate                VDD VSS clkgen_inv

* each side starts only after the other's loaded output has fallen
XN1    gate_b P2  n1                  VDD VSS clkgen_nor2
XN2    gate   P1  n2                  VDD VSS clkgen_nor2

* The short stage sets the enable lag, the capacitive one the early-phase
* lead. Both use long channels, which vary less over corners than the gates.
XDA1   n1         a1                  VDD VSS clkgen_lag
XDA2   a1         a2                  VDD VSS clkgen_delay wc=2.4u
XDB1   n2         b1                  VDD VSS clkgen_lag
XDB2   b1         b2                  VDD VSS clkgen_delay wc=2.4u
XCWA2  a2         VSS                 cparasitic c=10f
XCWB2  b2         VSS                 cparasitic c=10f

* ------------------------------------------------------------------------------
* First phase
* ------------------------------------------------------------------------------

* drivers for 0.4 pF, under 1 ns edges at ss_cold
XA2B   a2         a2b                 VDD VSS clkgen_inv
XP1    a2b        P1                  VDD VSS clkgen_inv   wn=2.5u wp=5u
XP1B   a2         P1B                 VDD VSS clkgen_inv   wn=2.5u wp=5u

XE1B   a1 a2      e1b                 VDD VSS clkgen_nand2
XE1    e1b        e1                  VDD VSS clkgen_inv
XP1E   e1b        P1E                 VDD VSS clkgen_inv   wn=2.5u wp=5u
XP1EB  e1         P1EB                VDD VSS clkgen_inv   wn=2.5u wp=5u

* range gating, 0.15 pF
XL1B   a2 rl      l1b                 VDD VSS clkgen_nand2
XL1    l1b        l1                  VDD VSS clkgen_inv
XP1L   l1b        P1L                 VDD VSS clkgen_inv   wn=1u   wp=2u
XP1LB  l1         P1LB                VDD VSS clkgen_inv   wn=1u   wp=2u

XW1B   a1 a2 rlb  w1b                 VDD VSS clkgen_aoi21
XW1    w1b        w1                  VDD VSS clkgen_inv
XP1EW  w1b        P1EW                VDD VSS clkgen_inv   wn=1u   wp=2u
XP1EWB w1         P1EWB               VDD VSS clkgen_inv   wn=1u   wp=2u

* first amplifier, on from the end of P1 until a1 rises, 0.1 pF
XEN1   a1 P1      on1                 VDD VSS clkgen_nor2
XEN1I  on1        on1_b               VDD VSS clkgen_inv
XEN1O  on1_b      EN1                 VDD VSS clkgen_inv   wn=0.7u wp=1.4u
XEN1BO on1        EN1B                VDD VSS clkgen_inv   wn=0.7u wp=1.4u

* comparator evaluates from the fall of P1E to the end of P2
XSTR   e1 n1      strobe_on           VDD VSS clkgen_nor2
XSTRI  strobe_on  strobe_b            VDD VSS clkgen_inv
XSTRO  strobe_b   STROBE              VDD VSS clkgen_inv   wn=1u   wp=2u

* ------------------------------------------------------------------------------
* Second phase
* ------------------------------------------------------------------------------

XB2B   b2         b2b                 VDD VSS clkgen_inv
XP2    b2b        P2                  VDD VSS clkgen_inv   wn=2.5u wp=5u
XP2B   b2         P2B                 VDD VSS clkgen_inv   wn=2.5u wp=5u

XF2B   b1 b2      f2b                 VDD VSS clkgen_nand2
XF2    f2b        f2                  VDD VSS clkgen_inv
XP2E   f2b        P2E                 VDD VSS clkgen_inv   wn=2.5u wp=5u
XP2EB  f2         P2EB                VDD VSS clkgen_inv   wn=2.5u wp=5u

XL2B   b2 rl      l2b                 VDD VSS clkgen_nand2
XL2    l2b        l2                  VDD VSS clkgen_inv
XP2L   l2b        P2L                 VDD VSS clkgen_inv   wn=1u   wp=2u
XP2LB  l2         P2LB                VDD VSS clkgen_inv   wn=1u   wp=2u

XW2B   b2 rlb     w2b                 VDD VSS clkgen_nor2
XW2    w2b        w2                  VDD VSS clkgen_inv
XP2W   w2b        P2W                 VDD VSS clkgen_inv   wn=1u   wp=2u
XP2WB  w2         P2WB                VDD VSS clkgen_inv   wn=1u   wp=2u

* DAC selects
XDPB   b2 D       dacp_b              VDD VSS clkgen_nand2
XDPI   dacp_b     dacp                VDD VSS clkgen_inv
XDP    dacp_b     DP                  VDD VSS clkgen_inv   wn=1u   wp=2u
XDPBO  dacp       DPB                 VDD VSS clkgen_inv   wn=1u   wp=2u

XDNB   b2 dqb     dacn_b              VDD VSS clkgen_nand2
XDNI   dacn_b     dacn                VDD VSS clkgen_inv
XDN    dacn_b     DN                  VDD VSS clkgen_inv   wn=1u   wp=2u
XDNBO  dacn       DNB                 VDD VSS clkgen_inv   wn=1u   wp=2u

* parking and summer reset, held on in reset, 0.1 pF
XPK2B  b2 reset   park_b              VDD VSS clkgen_nor2
XPK2I  park_b     park                VDD VSS clkgen_inv
XPK2   park_b     PK2                 VDD VSS clkgen_inv   wn=0.7u wp=1.4u
XPK2BO park       PK2B                VDD VSS clkgen_inv   wn=0.7u wp=1.4u

XSRB   b1 b2 reset sum_reset_b        VDD VSS clkgen_aoi21
XSRI   sum_reset_b sum_reset          VDD VSS clkgen_inv
XSR    sum_reset_b SR                 VDD VSS clkgen_inv   wn=0.7u wp=1.4u
XSRBO  sum_reset  SRB                 VDD VSS clkgen_inv   wn=0.7u wp=1.4u

* second amplifier, on from the end of P2 until b1 rises, off in reset
XEN2   b1 P2 reset on2                VDD VSS clkgen_nor3
XEN2I  on2        on2_b               VDD VSS clkgen_inv
XEN2O  on2_b      EN2                 VDD VSS clkgen_inv   wn=0.7u wp=1.4u
XEN2BO on2        EN2B                VDD VSS clkgen_inv   wn=0.7u wp=1.4u

* ------------------------------------------------------------------------------
* Reset and bitstream outputs
* ------------------------------------------------------------------------------

XRST   enr        RST                 VDD VSS clkgen_inv   wn=1u   wp=2u
XRSTB  reset      RSTB                VDD VSS clkgen_inv   wn=1u   wp=2u

XDOB   D enr      dout_b              VDD VSS clkgen_nand2
XDOUT  dout_b     DOUT                VDD VSS clkgen_inv   wn=1u   wp=2u

.ends clkgen
