* ==============================================================================
* summer.spice   Passive feedforward summer ahead of the comparator
* ==============================================================================

* QP and QN are reset to VCM in P2E and float in P1, when the input, X1
* (leaving for its park level) and X2 (leaving its park level) all step.
* Weights are Cff0 : Cff1 : Cff2 = 1 : 2 : 8 for unity signal transfer.
* Cff1 is crossed because X1 falls to VCM while X2 rises from it.

.subckt summer INP INN X1P X1N X2P X2N VCM QP QN P1 P1B PK2 PK2B P1L P1LB
+ SR SRB VDD VSS

* ------------------------------------------------------------------------------
* Input branch
* ------------------------------------------------------------------------------

* Cff0 = 0.1 pF on the wide range, 0.4 pF with the low-range part added
XC0P   QP   B0P  cap_cmim w=8.15u l=8.15u
XC0N   QN   B0N  cap_cmim w=8.15u l=8.15u
XC0LP  QP   B0LP cap_cmim w=14.1u l=14.1u
XC0LN  QN   B0LN cap_cmim w=14.1u l=14.1u

XS0P1  B0P  INP   P1   P1B   VDD VSS tgate wn=1u wp=2u
XS0P2  B0P  VCM   PK2  PK2B  VDD VSS tgate wn=3u wp=3u
XS0N1  B0N  INN   P1   P1B   VDD VSS tgate wn=1u wp=2u
XS0N2  B0N  VCM   PK2  PK2B  VDD VSS tgate wn=3u wp=3u

* The bottom plates return to VCM in P2 and rest there in reset. The
* low-range part only loads QP and QN on the wide range. The returns end at
* mid-rail, so their NMOS is three times the input switch's.
XS0LP1 B0LP INP   P1L  P1LB  VDD VSS tgate wn=2u wp=4u
XS0LP2 B0LP VCM   PK2  PK2B  VDD VSS tgate wn=6u wp=6u
XS0LN1 B0LN INN   P1L  P1LB  VDD VSS tgate wn=2u wp=4u
XS0LN2 B0LN VCM   PK2  PK2B  VDD VSS tgate wn=6u wp=6u

* ------------------------------------------------------------------------------
* Integrator branches
* ------------------------------------------------------------------------------

* Cff1 = 0.2 pF, crossed
XC1P   QN   X1P  cap_cmim w=11.5u l=11.5u
XC1N   QP   X1N  cap_cmim w=11.5u l=11.5u
* Cff2 = 0.8 pF
XC2P   QP   X2P  cap_cmim w=23.1u l=23.1u
XC2N   QN   X2N  cap_cmim w=23.1u l=23.1u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* Sized for ss_cold, where a gate at mid-rail barely conducts and X1 and X2
* still step QP and QN through Cff1 and Cff2 during P2E
XSRP   QP   VCM   SR   SRB   VDD VSS tgate wn=16u wp=16u
XSRN   QN   VCM   SR   SRB   VDD VSS tgate wn=16u wp=16u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XWQP   QP   VSS cparasitic c=20f
XWQN   QN   VSS cparasitic c=20f
XWBP   B0P  VSS cparasitic c=5f
XWBN   B0N  VSS cparasitic c=5f
XWLP   B0LP VSS cparasitic c=10f
XWLN   B0LN VSS cparasitic c=10f
.ends summer
