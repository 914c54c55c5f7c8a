* ==============================================================================
* quant.spice   StrongARM comparator with NAND set-reset latch
* ==============================================================================

* ------------------------------------------------------------------------------
* Latch gate
* ------------------------------------------------------------------------------

.subckt quant_nand2 A B Y VDD VSS
* A is the comparator side. Its NMOS sits at the foot of the stack, where the
* channel is inverted in either latch state, so both comparator outputs see the
* same load whatever the previous decision was.
XMP1 Y     A VDD   VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 Y     B VDD   VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 Y     B stack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 stack A VSS   VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends quant_nand2

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

.subckt quant INP INN STROBE D DB VDD VSS

* tail, wide for a short integration phase at ss_cold
XMT  tail STROBE VSS  VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, 0.4 um length for offset and a lower threshold at VCM = 0.54 V
XMIP xp   INP    tail VSS sg13_lv_nmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMIN xn   INN    tail VSS sg13_lv_nmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regenerative pair
XMLN1 outn outp xp  VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLN2 outp outn xn  VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLP1 outn outp VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLP2 outp outn VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* reset to VDD while STROBE is low
XMR1 outn STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 outp STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 xp   STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR4 xn   STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch, holds while both outputs are high
XSET   outn DB D  VDD VSS quant_nand2
XRESET outp D  DB VDD VSS quant_nand2

.ends quant
