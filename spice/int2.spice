* ==============================================================================
* int2.spice   Second integrator, scaled for a2 = 0.25
* ==============================================================================

* Cs2 hangs on X1 all the time. It samples X1 in P2 against VCMI, and the
* parking of X1 at VCM in P1 pushes that charge into Cint2 while SVMA2 is on.

.subckt int2 X1P X1N VCM VCMI X2P X2N P1 P1B SR SRB EN2 EN2B PK2 PK2B RST RSTB
+ VBN VBP VDD VSS

* ------------------------------------------------------------------------------
* Sampling capacitors
* ------------------------------------------------------------------------------

* Cs2 = 0.25 pF
XCSP   CSP  X1P  cap_cmim w=12.9u l=12.9u
XCSN   CSN  X1N  cap_cmim w=12.9u l=12.9u

* SR is P2E or reset. It opens first, so the sampling instant does not depend
* on X1 itself, and it holds Cs2 at VCMI while every phase is low in reset.
XSEP   CSP  VCMI  SR   SRB   VDD VSS tgate wn=2u wp=1u
XSEN   CSN  VCMI  SR   SRB   VDD VSS tgate wn=2u wp=1u
XSSP   CSP  SUMP  P1   P1B   VDD VSS tgate wn=4u wp=4u
XSSN   CSN  SUMN  P1   P1B   VDD VSS tgate wn=4u wp=4u

* ------------------------------------------------------------------------------
* Integrating capacitors and amplifier
* ------------------------------------------------------------------------------

* Cint2 = 1.0 pF
XCIP   SUMP X2P  cap_cmim w=25.8u l=25.8u
XCIN   SUMN X2N  cap_cmim w=25.8u l=25.8u

XAMP   SUMN SUMP X2P X2N EN2 EN2B VBN VBP VCM VDD VSS svma2

* ------------------------------------------------------------------------------
* Reset and parking
* ------------------------------------------------------------------------------

* PK2 is P2 or reset, so X2 also rests at VCM while the modulator is held
XPKP   X2P  VCM   PK2  PK2B  VDD VSS tgate wn=6u wp=6u
XPKN   X2N  VCM   PK2  PK2B  VDD VSS tgate wn=6u wp=6u
XRSP   SUMP VCMI  RST  RSTB  VDD VSS tgate wn=1u wp=0.5u
XRSN   SUMN VCMI  RST  RSTB  VDD VSS tgate wn=1u wp=0.5u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XWCP   CSP  VSS cparasitic c=10f
XWCN   CSN  VSS cparasitic c=10f
XWSP   SUMP VSS cparasitic c=20f
XWSN   SUMN VSS cparasitic c=20f
XWXP   X2P  VSS cparasitic c=30f
XWXN   X2N  VSS cparasitic c=30f
.ends int2
