* ==============================================================================
* ganvar.spice   Second-order delta-sigma modulator, top level
* ==============================================================================

.subckt ganvar VDD VSS INP INN VCM VREFP VREFN IBIAS CLK EN RANGE DOUT
XCORE  VDD VSS INP INN VCM VREFP VREFN IBIAS CLK EN RANGE DOUT D D ganvar_core
.ends ganvar

* The loop is closed at the top through D. Benches that step the first
* integrator with a chosen DAC level drive DSEL themselves and leave DQ open.

.subckt ganvar_core VDD VSS INP INN VCM VREFP VREFN IBIAS CLK EN RANGE DOUT
+ DSEL DQ

* ------------------------------------------------------------------------------
* Clock, range and decision logic
* ------------------------------------------------------------------------------

XCLK   CLK EN RANGE DSEL P1 P1B P1E P1EB P2 P2B P2E P2EB P1L P1LB P2L P2LB
+      P1EW P1EWB DP DPB DN DNB EN1 EN1B EN2 EN2B STROBE RST RSTB
+      PK2 PK2B SR SRB DOUT WD WDB VDD VSS clkgen

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XBIAS  IBIAS VBN VBP VCMI VDD VSS bias

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------

XINT1  INP INN VREFP VREFN VCM VCMI X1P X1N
+      P1 P1B P1E P1EB P2 P2B P1LB P2L P2LB P1EW P1EWB
+      DP DPB DN DNB EN1 EN1B RST RSTB WD WDB VBN VBP VDD VSS int1
XINT2  X1P X1N VCM VCMI X2P X2N P1 P1B SR SRB EN2 EN2B PK2 PK2B RST RSTB
+      VBN VBP VDD VSS int2
XSUM   INP INN X1P X1N X2P X2N VCM QP QN P1 P1B PK2 PK2B P1L P1LB
+      SR SRB VDD VSS summer

* ------------------------------------------------------------------------------
* Quantizer
* ------------------------------------------------------------------------------

XQ     QP QN STROBE DQ DQB VDD VSS quant

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------

* phase lines run along both integrators and the summer
XW01   P1     VSS cparasitic c=60f
XW02   P1B    VSS cparasitic c=60f
XW03   P1E    VSS cparasitic c=40f
XW04   P1EB   VSS cparasitic c=40f
XW05   P2     VSS cparasitic c=60f
XW06   P2B    VSS cparasitic c=60f
XW07   P2E    VSS cparasitic c=30f
XW08   P2EB   VSS cparasitic c=30f
XW09   P1L    VSS cparasitic c=30f
XW10   P1LB   VSS cparasitic c=30f
XW11   P2L    VSS cparasitic c=30f
XW12   P2LB   VSS cparasitic c=30f
XW13   P1EW   VSS cparasitic c=30f
XW14   P1EWB  VSS cparasitic c=30f
XW17   DP     VSS cparasitic c=30f
XW18   DPB    VSS cparasitic c=30f
XW19   DN     VSS cparasitic c=30f
XW20   DNB    VSS cparasitic c=30f
XW21   EN1    VSS cparasitic c=20f
XW22   EN1B   VSS cparasitic c=20f
XW23   EN2    VSS cparasitic c=20f
XW24   EN2B   VSS cparasitic c=20f
XW25   RST    VSS cparasitic c=30f
XW26   RSTB   VSS cparasitic c=30f
XW27   PK2    VSS cparasitic c=10f
XW28   PK2B   VSS cparasitic c=10f
XW29   SR     VSS cparasitic c=10f
XW30   SRB    VSS cparasitic c=10f
XW31   STROBE VSS cparasitic c=10f
XW32   DQ     VSS cparasitic c=10f
XW33   WD     VSS cparasitic c=20f
XW34   WDB    VSS cparasitic c=20f

* analog nets between blocks
XW40   X1P    VSS cparasitic c=30f
XW41   X1N    VSS cparasitic c=30f
XW42   X2P    VSS cparasitic c=20f
XW43   X2N    VSS cparasitic c=20f
XW44   QP     VSS cparasitic c=10f
XW45   QN     VSS cparasitic c=10f
XW46   VCMI   VSS cparasitic c=50f
XW47   VBN    VSS cparasitic c=20f
XW48   VBP    VSS cparasitic c=20f
.ends ganvar_core
