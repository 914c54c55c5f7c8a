* ==============================================================================
* quant.spice   StrongARM comparator with NAND set-reset latch
* ==============================================================================

* ------------------------------------------------------------------------------
* Latch gate
* ------------------------------------------------------------------------------

* A is the comparator side. Its NMOS sits at the foot of the stack, where the
* channel is inverted in either latch state, so both comparator outputs see the
* same load whatever the previous decision was.
.subckt quant_nand2 A B Y VDD VSS
XMP1 Y     A VDD   VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 Y     B VDD   VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 Y     B stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 stack A VSS   VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends quant_nand2

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

.subckt quant INP INN STROBE D DB VDD VSS

* tail, wide so the input pair starts from a low source at ss_cold
XMT   tail STROBE VSS  VSS sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, 0.4 um long for offset (about 4 mV sigma) and for a threshold
* below VCM = 0.54 V at ss_cold. Its gate area sets the common-mode kickback.
XMIP  xp   INP    tail VSS sg13_lv_nmos w=4u   l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMIN  xn   INN    tail VSS sg13_lv_nmos w=4u   l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regenerative pair, small to keep the output nodes light
XMLN1 outn outp   xp   VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLN2 outp outn   xn   VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLP1 outn outp   VDD  VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLP2 outp outn   VDD  VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Reset to VDD while STROBE is low. The inner nodes are reset too, so no charge
* from the last decision is left to bias the next one.
XMR1  outn STROBE VDD  VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2  outp STROBE VDD  VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3  xp   STROBE VDD  VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR4  xn   STROBE VDD  VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------

* Both outputs are high in reset, so the latch holds the last decision. outn
* falls when INP is above INN and sets the latch.
XSET   outn held_b held   VDD VSS quant_nand2
XRESET outp held   held_b VDD VSS quant_nand2

* power-up state D = 0, from gate capacitance to each rail
XMCH  VSS  held   VSS  VSS  sg13_lv_nmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB  VDD  held_b VDD  VDD  sg13_lv_pmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffers, so the DAC-select gates never load or kick the latch nodes
XMDN  D    held_b VSS  VSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP  D    held_b VDD  VDD sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN  DB   held   VSS  VSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP  DB   held   VDD  VDD sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends quant
