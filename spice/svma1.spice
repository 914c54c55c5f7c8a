* ==============================================================================
* svma1.spice   First-integrator class-AB switched variable-mirror amplifier
* ==============================================================================

.subckt svma1 IP IN OP ON EN ENB VBN VBP VCM VDD VSS

* ------------------------------------------------------------------------------
* Input pair and switched tail
* ------------------------------------------------------------------------------
XM1   pgate_p    IP         tail_n     VSS        sg13_lv_nmos w=640u    l=2u    ng=32 as=115.6p ad=108.8p ps=691.56u pd=650.88u  ; weak inversion, 120 uA each
XM2   pgate_n    IN         tail_n     VSS        sg13_lv_nmos w=640u    l=2u    ng=32 as=115.6p ad=108.8p ps=691.56u pd=650.88u
XM5   tail_n     tailgate_n VSS        VSS        sg13_lv_nmos w=120u    l=0.5u  ng=24 as=22.1p ad=20.4p ps=138.84u pd=128.16u  ; 24x the bias copy, 240 uA
XM6   tailgate_n EN         VBN        VSS        sg13_lv_nmos w=2u      l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; tail gate settles in under 1 ns
XM7   tailgate_n ENB        VSS        VSS        sg13_lv_nmos w=1u      l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* PMOS variable mirrors
* ------------------------------------------------------------------------------
* C:B:A = 3:2:1. With C - B = A the differential mirror gain is one, and at
* rest each output copy carries A/(B+C) of its branch. In slew the far diode
* turns off and a copy carries A/C of the whole tail, 3.3 times its rest.
* L = 1.35 um keeps every copy at 40 um2 for offset. A wider unit would
* lower the gate overdrive, which added mirror noise and cost phase margin.
XM11  pgate_p    pgate_p    VDD        VDD        sg13_lv_pmos w=90u     l=1.35u ng=12 as=17.85p ad=15.3p ps=109.76u pd=94.08u  ; C
XM12  pgate_p    pgate_n    VDD        VDD        sg13_lv_pmos w=60u     l=1.35u ng=8  as=12.75p ad=10.2p ps=78.4u pd=62.72u  ; B
XM13  pgate_n    pgate_n    VDD        VDD        sg13_lv_pmos w=90u     l=1.35u ng=12 as=17.85p ad=15.3p ps=109.76u pd=94.08u
XM14  pgate_n    pgate_p    VDD        VDD        sg13_lv_pmos w=60u     l=1.35u ng=8  as=12.75p ad=10.2p ps=78.4u pd=62.72u
XM15  OP         pgate_p    VDD        VDD        sg13_lv_pmos w=30u     l=1.35u ng=4  as=7.65p ad=5.1p ps=47.04u pd=31.36u  ; A, narrow for noise, Vdsat below 0.15 V for the swing
XM16  ON         pgate_n    VDD        VDD        sg13_lv_pmos w=30u     l=1.35u ng=4  as=7.65p ad=5.1p ps=47.04u pd=31.36u

* ------------------------------------------------------------------------------
* Folded pull-down
* ------------------------------------------------------------------------------
* A copy of each side's output current is turned into an NMOS mirror that
* pulls down the opposite output, so both output devices swing class-AB. The
* mirror gives about 0.8 of the copy and the CMFB sinks make up the rest.
XM17  fold_p     pgate_p    VDD        VDD        sg13_lv_pmos w=30u     l=1.35u ng=4  as=7.65p ad=5.1p ps=47.04u pd=31.36u
XM18  fold_n     pgate_n    VDD        VDD        sg13_lv_pmos w=30u     l=1.35u ng=4  as=7.65p ad=5.1p ps=47.04u pd=31.36u
XM19  fold_p     fold_p     VSS        VSS        sg13_lv_nmos w=28u     l=2u    ng=4  as=7.14p ad=4.76p ps=44.04u pd=29.36u
XM20  fold_n     fold_n     VSS        VSS        sg13_lv_nmos w=28u     l=2u    ng=4  as=7.14p ad=4.76p ps=44.04u pd=29.36u
XM21  OP         fold_n     VSS        VSS        sg13_lv_nmos w=20u     l=2u    ng=4  as=5.1p ad=3.4p ps=32.04u pd=21.36u  ; long for output resistance
XM22  ON         fold_p     VSS        VSS        sg13_lv_nmos w=20u     l=2u    ng=4  as=5.1p ad=3.4p ps=32.04u pd=21.36u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* VCM is not used here. The integrator parks the outputs at VCM while the
* amplifier is off and the sense capacitors are reset against VBN, so they
* hold the output common-mode error on the sink gates while it is on.
XC1   OP         cmfb       cap_cmim w=10u l=10u  ; 0.15 pF each
XC2   ON         cmfb       cap_cmim w=10u l=10u
XM23  cmfb       ENB        VBN        VSS        sg13_lv_nmos w=1u      l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small for little charge injection
XM24  OP         EN         sink_p     VSS        sg13_lv_nmos w=1u      l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; opens the sink while off
XM25  sink_p     cmfb       VSS        VSS        sg13_lv_nmos w=2.5u    l=0.5u        as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; 5 uA at VBN
XM26  ON         EN         sink_n     VSS        sg13_lv_nmos w=1u      l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM27  sink_n     cmfb       VSS        VSS        sg13_lv_nmos w=2.5u    l=0.5u        as=0.85p ad=0.85p ps=5.68u pd=5.68u

.ends svma1
