* ==============================================================================
* svma1.spice   First-integrator switched variable-mirror amplifier
* ==============================================================================

.subckt svma1 IP IN OP ON EN ENB VBN VBP VCM VDD VSS

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------
XM1   pgate_p    IP         tail_n     VSS        sg13_lv_nmos w=480u    l=2u    ng=24 as=88.4p ad=81.6p ps=528.84u pd=488.16u  ; weak inversion, 125 uA each
XM2   pgate_n    IN         tail_n     VSS        sg13_lv_nmos w=480u    l=2u    ng=24 as=88.4p ad=81.6p ps=528.84u pd=488.16u
XM3   ngate_p    IP         tail_p     tail_p     sg13_lv_pmos w=80u     l=2u    ng=4  as=20.4p ad=13.6p ps=122.04u pd=81.36u  ; low density for headroom, 4 uA each
XM4   ngate_n    IN         tail_p     tail_p     sg13_lv_pmos w=80u     l=2u    ng=4  as=20.4p ad=13.6p ps=122.04u pd=81.36u

* ------------------------------------------------------------------------------
* Switched tails
* ------------------------------------------------------------------------------
XM5   tail_n     tailgate_n VSS        VSS        sg13_lv_nmos w=125u    l=0.5u  ng=25 as=22.1p ad=22.1p ps=138.84u pd=138.84u  ; 25x the bias copy, 250 uA
XM6   tailgate_n EN         VBN        VSS        sg13_lv_nmos w=2u      l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; tail gate settles in under 1 ns
XM7   tailgate_n ENB        VSS        VSS        sg13_lv_nmos w=1u      l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8   tail_p     tailgate_p VDD        VDD        sg13_lv_pmos w=12.8u   l=0.5u  ng=2  as=4.352p ad=2.176p ps=26.96u pd=13.48u  ; 1.6x the bias copy, 8 uA
XM9   tailgate_p ENB        VBP        VDD        sg13_lv_pmos w=2u      l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10  tailgate_p EN         VDD        VDD        sg13_lv_pmos w=1u      l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* PMOS variable mirror, fed by the NMOS pair
* ------------------------------------------------------------------------------
* C - B = A holds the differential mirror gain at one while the output
* current stays a fraction A/(B+C) of the pair current, for output resistance.
* On a large step the far diode turns off and the output device carries A/C
* of the whole tail.
XM11  pgate_p    pgate_p    VDD        VDD        sg13_lv_pmos w=83.4u   l=1u    ng=6  as=18.904p ad=14.178p ps=113.92u pd=85.44u  ; C:B:A = 6:3:3
XM12  pgate_p    pgate_n    VDD        VDD        sg13_lv_pmos w=41.7u   l=1u    ng=3  as=9.452p ad=9.452p ps=56.96u pd=56.96u
XM13  pgate_n    pgate_n    VDD        VDD        sg13_lv_pmos w=83.4u   l=1u    ng=6  as=18.904p ad=14.178p ps=113.92u pd=85.44u
XM14  pgate_n    pgate_p    VDD        VDD        sg13_lv_pmos w=41.7u   l=1u    ng=3  as=9.452p ad=9.452p ps=56.96u pd=56.96u
XM15  OP         pgate_p    VDD        VDD        sg13_lv_pmos w=41.7u   l=1u    ng=3  as=9.452p ad=9.452p ps=56.96u pd=56.96u  ; a third of the pair current
XM16  ON         pgate_n    VDD        VDD        sg13_lv_pmos w=41.7u   l=1u    ng=3  as=9.452p ad=9.452p ps=56.96u pd=56.96u

* ------------------------------------------------------------------------------
* NMOS variable mirror, fed by the PMOS pair
* ------------------------------------------------------------------------------
XM17  ngate_p    ngate_p    VSS        VSS        sg13_lv_nmos w=12u     l=2u    ng=6  as=2.72p ad=2.04p ps=18.72u pd=14.04u  ; C:B:A = 6:3:3
XM18  ngate_p    ngate_n    VSS        VSS        sg13_lv_nmos w=6u      l=2u    ng=3  as=1.36p ad=1.36p ps=9.36u pd=9.36u
XM19  ngate_n    ngate_n    VSS        VSS        sg13_lv_nmos w=12u     l=2u    ng=6  as=2.72p ad=2.04p ps=18.72u pd=14.04u
XM20  ngate_n    ngate_p    VSS        VSS        sg13_lv_nmos w=6u      l=2u    ng=3  as=1.36p ad=1.36p ps=9.36u pd=9.36u
XM21  OP         ngate_p    VSS        VSS        sg13_lv_nmos w=6u      l=2u    ng=3  as=1.36p ad=1.36p ps=9.36u pd=9.36u  ; long for output resistance
XM22  ON         ngate_n    VSS        VSS        sg13_lv_nmos w=6u      l=2u    ng=3  as=1.36p ad=1.36p ps=9.36u pd=9.36u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* VCM is not used here. The integrator parks the outputs at VCM while the
* amplifier is off and the sense capacitors are reset against VBN, so they
* hold the output common-mode error on the sink gates while it is on.
XC1   OP         cmfb       cap_cmim w=10u l=10u  ; 0.15 pF each
XC2   ON         cmfb       cap_cmim w=10u l=10u
XM23  cmfb       ENB        VBN        VSS        sg13_lv_nmos w=1u      l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small for little charge injection
XM24  OP         EN         sink_p     VSS        sg13_lv_nmos w=4u      l=0.13u       as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; opens the sink while off
XM25  sink_p     cmfb       VSS        VSS        sg13_lv_nmos w=15.3u   l=0.5u  ng=3  as=3.468p ad=3.468p ps=21.76u pd=21.76u  ; about 41 uA at VBN
XM26  ON         EN         sink_n     VSS        sg13_lv_nmos w=4u      l=0.13u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM27  sink_n     cmfb       VSS        VSS        sg13_lv_nmos w=15.3u   l=0.5u  ng=3  as=3.468p ad=3.468p ps=21.76u pd=21.76u

.ends svma1
