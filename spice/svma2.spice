* ==============================================================================
* svma2.spice   Second-integrator switched variable-mirror amplifier
* ==============================================================================

.subckt svma2 IP IN OP ON EN ENB VBN VBP VCM VDD VSS

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------
XM1   pgate_p    IP         tail_n     VSS        sg13_lv_nmos w=60u     l=2u    ng=3  as=13.6p ad=13.6p ps=81.36u pd=81.36u  ; weak inversion, 15.6 uA each
XM2   pgate_n    IN         tail_n     VSS        sg13_lv_nmos w=60u     l=2u    ng=3  as=13.6p ad=13.6p ps=81.36u pd=81.36u
XM3   ngate_p    IP         tail_p     tail_p     sg13_lv_pmos w=20u     l=2u          as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; low density for headroom, 1 uA each
XM4   ngate_n    IN         tail_p     tail_p     sg13_lv_pmos w=20u     l=2u          as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ------------------------------------------------------------------------------
* Switched tails
* ------------------------------------------------------------------------------
XM5   tail_n     tailgate_n VSS        VSS        sg13_lv_nmos w=15.6u   l=0.5u  ng=3  as=3.536p ad=3.536p ps=22.16u pd=22.16u  ; 3.1x the bias copy, 31 uA
XM6   tailgate_n EN         VBN        VSS        sg13_lv_nmos w=1u      l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; tail gate settles in under 1 ns
XM7   tailgate_n ENB        VSS        VSS        sg13_lv_nmos w=0.5u    l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8   tail_p     tailgate_p VDD        VDD        sg13_lv_pmos w=3.2u    l=0.5u        as=1.088p ad=1.088p ps=7.08u pd=7.08u  ; 0.4x the bias copy, 2 uA
XM9   tailgate_p ENB        VBP        VDD        sg13_lv_pmos w=1u      l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10  tailgate_p EN         VDD        VDD        sg13_lv_pmos w=0.5u    l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* PMOS variable mirror, fed by the NMOS pair
* ------------------------------------------------------------------------------
* C - B = A holds the differential mirror gain at one while the output
* current stays a fraction A/(B+C) of the pair current, for output resistance.
* On a large step the far diode turns off and the output device carries A/C
* of the whole tail.
XM11  pgate_p    pgate_p    VDD        VDD        sg13_lv_pmos w=9.75u   l=1u    ng=5  as=1.989p ad=1.989p ps=13.74u pd=13.74u  ; C:B:A = 5:3:2
XM12  pgate_p    pgate_n    VDD        VDD        sg13_lv_pmos w=5.85u   l=1u    ng=3  as=1.326p ad=1.326p ps=9.16u pd=9.16u
XM13  pgate_n    pgate_n    VDD        VDD        sg13_lv_pmos w=9.75u   l=1u    ng=5  as=1.989p ad=1.989p ps=13.74u pd=13.74u
XM14  pgate_n    pgate_p    VDD        VDD        sg13_lv_pmos w=5.85u   l=1u    ng=3  as=1.326p ad=1.326p ps=9.16u pd=9.16u
XM15  OP         pgate_p    VDD        VDD        sg13_lv_pmos w=3.9u    l=1u    ng=2  as=1.326p ad=0.663p ps=9.16u pd=4.58u  ; 25 % of the pair current
XM16  ON         pgate_n    VDD        VDD        sg13_lv_pmos w=3.9u    l=1u    ng=2  as=1.326p ad=0.663p ps=9.16u pd=4.58u

* ------------------------------------------------------------------------------
* NMOS variable mirror, fed by the PMOS pair
* ------------------------------------------------------------------------------
XM17  ngate_p    ngate_p    VSS        VSS        sg13_lv_nmos w=5u      l=2u    ng=5  as=1.02p ad=1.02p ps=8.04u pd=8.04u  ; C:B:A = 5:3:2
XM18  ngate_p    ngate_n    VSS        VSS        sg13_lv_nmos w=3u      l=2u    ng=3  as=0.68p ad=0.68p ps=5.36u pd=5.36u
XM19  ngate_n    ngate_n    VSS        VSS        sg13_lv_nmos w=5u      l=2u    ng=5  as=1.02p ad=1.02p ps=8.04u pd=8.04u
XM20  ngate_n    ngate_p    VSS        VSS        sg13_lv_nmos w=3u      l=2u    ng=3  as=0.68p ad=0.68p ps=5.36u pd=5.36u
XM21  OP         ngate_p    VSS        VSS        sg13_lv_nmos w=2u      l=2u    ng=2  as=0.68p ad=0.34p ps=5.36u pd=2.68u  ; long for output resistance
XM22  ON         ngate_n    VSS        VSS        sg13_lv_nmos w=2u      l=2u    ng=2  as=0.68p ad=0.34p ps=5.36u pd=2.68u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* VCM is not used here. The integrator parks the outputs at VCM while the
* amplifier is off and the sense capacitors are reset against VBN, so they
* hold the output common-mode error on the sink gates while it is on.
XC1   OP         cmfb       cap_cmim w=6u l=6u  ; 54 fF each
XC2   ON         cmfb       cap_cmim w=6u l=6u
XM23  cmfb       ENB        VBN        VSS        sg13_lv_nmos w=0.5u    l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small for little charge injection
XM24  OP         EN         sink_p     VSS        sg13_lv_nmos w=1u      l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; opens the sink while off
XM25  sink_p     cmfb       VSS        VSS        sg13_lv_nmos w=1.4u    l=0.5u        as=0.476p ad=0.476p ps=3.48u pd=3.48u  ; about 3.7 uA at VBN
XM26  ON         EN         sink_n     VSS        sg13_lv_nmos w=1u      l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM27  sink_n     cmfb       VSS        VSS        sg13_lv_nmos w=1.4u    l=0.5u        as=0.476p ad=0.476p ps=3.48u pd=3.48u

.ends svma2
