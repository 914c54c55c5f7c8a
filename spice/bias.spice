* ==============================================================================
* bias.spice   Amplifier bias lines and input common-mode level
* ==============================================================================

.subckt bias IBIAS VBN VBP VCMI VDD VSS

* ------------------------------------------------------------------------------
* Bias lines
* ------------------------------------------------------------------------------
* Each reference device sits under a copy of an input-pair device whose gate
* is at VCMI, so it works at the drain voltage of the tails it feeds and the
* tail currents hold over corners in spite of the short channel.
XM1   tailn_ref  IBIAS      VSS        VSS        sg13_lv_nmos w=5u      l=0.5u        as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; NMOS tail copy, 10 uA
XM2   IBIAS      VCMI       tailn_ref  VSS        sg13_lv_nmos w=38.4u   l=2u    ng=2  as=13.056p ad=6.528p ps=78.16u pd=39.08u  ; NMOS pair density
XR1   IBIAS      VBN        VSS        rppd w=1u l=4u  ; isolates the reference from kicks
XM3   tailp_feed VBN        VSS        VSS        sg13_lv_nmos w=2.5u    l=0.5u        as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; 5 uA to the PMOS side
XM4   VBP        VCMI       tailp_feed VSS        sg13_lv_nmos w=19.2u   l=2u          as=6.528p ad=6.528p ps=39.08u pd=39.08u
XM5   VBP        VCMI       tailp_ref  tailp_ref  sg13_lv_pmos w=100u    l=2u    ng=5  as=20.4p ad=20.4p ps=122.04u pd=122.04u  ; PMOS pair density
XM6   tailp_ref  VBP        VDD        VDD        sg13_lv_pmos w=8u      l=0.5u        as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; PMOS tail copy
XC1   VBN        VSS        cap_cmim w=52u l=52u  ; absorbs the tail-gate kicks
XC4   VBN        VSS        cap_cmim w=52u l=52u
XC5   VBN        VSS        cap_cmim w=52u l=52u
XC6   VBN        VSS        cap_cmim w=37u l=37u  ; 14 pF in all, holds the tail peak in slew
XC2   VBP        VDD        cap_cmim w=52u l=52u

* ------------------------------------------------------------------------------
* Input common-mode replicas
* ------------------------------------------------------------------------------
* Their feeds are cascoded like the bias lines, which also makes the
* operating point unique: a low VCMI starves the PMOS replica's sink and
* feeds the NMOS replica, and both lift VCMI.
XM7   feed_n     VBP        VDD        VDD        sg13_lv_pmos w=8u      l=0.5u        as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8   rep_n      VCMI       feed_n     feed_n     sg13_lv_pmos w=100u    l=2u    ng=5  as=20.4p ad=20.4p ps=122.04u pd=122.04u
XM9   rep_n      rep_n      src_n      VSS        sg13_lv_nmos w=19.2u   l=2u          as=6.528p ad=6.528p ps=39.08u pd=39.08u  ; NMOS pair density
XR2   src_n      VSS        VSS        rppd w=0.5u l=60u  ; tail Vdsat and margin
XM10  feed_p     VBN        VSS        VSS        sg13_lv_nmos w=2.5u    l=0.5u        as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM11  rep_p      VCMI       feed_p     VSS        sg13_lv_nmos w=19.2u   l=2u          as=6.528p ad=6.528p ps=39.08u pd=39.08u
XM12  rep_p      rep_p      src_p      src_p      sg13_lv_pmos w=100u    l=2u    ng=5  as=20.4p ad=20.4p ps=122.04u pd=122.04u  ; PMOS pair density
XR3   VDD        src_p      VSS        rppd w=0.5u l=60u  ; tail Vdsat and margin
XR4   rep_n      VCMI       VSS        rhigh w=0.5u l=44u  ; VCMI 60 % of the way to the PMOS limit
XR5   VCMI       rep_p      VSS        rhigh w=0.5u l=29.6u
XC3   VCMI       VSS        cap_cmim w=52u l=52u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The references need VCMI and VCMI needs the references, so a state with no
* current exists. There VBN rises toward VDD and this follower lifts VCMI,
* and in operation its gate sits below its source, so it is off.
XM13  VDD        VBN        VCMI       VSS        sg13_lv_nmos w=0.5u    l=1u          as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends bias
