* ==============================================================================
* svma1.spice   First-integrator class-AB switched variable-mirror amplifier
* ==============================================================================

.subckt svma1 IP IN OP ON EN ENB VBN VBP VCM VDD VSS

* ------------------------------------------------------------------------------
* Input pair and switched tail
* ------------------------------------------------------------------------------
XM1   pgate_p    IP         tail_n     VSS        sg13_lv_nmos w=480u    l=1.5u  ng=32 as=86.7p ad=81.6p ps=518.67u pd=488.16u  ; weak inversion, 135 uA each, short for less summing-node load
XM2   pgate_n    IN         tail_n     VSS        sg13_lv_nmos w=480u    l=1.5u  ng=32 as=86.7p ad=81.6p ps=518.67u pd=488.16u
XM5   tail_n     tailgate_n VSS        VSS        sg13_lv_nmos w=135u    l=0.5u  ng=27 as=23.8p ad=23.8p ps=149.52u pd=149.52u  ; 27x the bias copy, 270 uA
XM6   tailgate_n EN         VBN        VSS        sg13_lv_nmos w=2u      l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; tail gate settles in under 1 ns
XM7   tailgate_n ENB        VSS        VSS        sg13_lv_nmos w=1u      l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* PMOS variable mirrors
* ------------------------------------------------------------------------------
* C:B:A = 3:2:1. With C - B = A the differential mirror gain is one, and at
* rest each output copy carries A/(B+C) of its branch. In slew the far diode
* turns off and a copy carries A/C of the whole tail, 3.3 times its rest.
* The short, narrow unit keeps the mirror pole well above the loop's unity
* gain, against the gate and wiring load of the drawn mirror. At L = 0.65 um
* the extracted int1 rang and settled in 82 ns at tt, at 0.5 um in 76 ns.
* The devices are 11 to 33 um2, under the 40 um2 of the offset budget, and
* the offset rows are run on them.
XM11  pgate_p    pgate_p    VDD        VDD        sg13_lv_pmos w=66.6u   l=0.5u  ng=12 as=13.209p ad=11.322p ps=82.46u pd=70.68u  ; C
XM12  pgate_p    pgate_n    VDD        VDD        sg13_lv_pmos w=44.4u   l=0.5u  ng=8  as=9.435p ad=7.548p ps=58.9u pd=47.12u  ; B
XM13  pgate_n    pgate_n    VDD        VDD        sg13_lv_pmos w=66.6u   l=0.5u  ng=12 as=13.209p ad=11.322p ps=82.46u pd=70.68u
XM14  pgate_n    pgate_p    VDD        VDD        sg13_lv_pmos w=44.4u   l=0.5u  ng=8  as=9.435p ad=7.548p ps=58.9u pd=47.12u
XM15  OP         pgate_p    VDD        VDD        sg13_lv_pmos w=22.2u   l=0.5u  ng=4  as=5.661p ad=3.774p ps=35.34u pd=23.56u  ; A
XM16  ON         pgate_n    VDD        VDD        sg13_lv_pmos w=22.2u   l=0.5u  ng=4  as=5.661p ad=3.774p ps=35.34u pd=23.56u

* ------------------------------------------------------------------------------
* Folded pull-down
* ------------------------------------------------------------------------------
* A copy of each side's output current is turned into an NMOS mirror that
* pulls down the opposite output, so both output devices swing class-AB. The
* copy is 1.25 A, for the pull-down peak in slew, and the NMOS mirror of
* 20/28 brings it to about 0.9 of the pull-up at rest. The CMFB sinks make up
* the difference.
XM17  fold_p     pgate_p    VDD        VDD        sg13_lv_pmos w=27.75u  l=0.5u  ng=5  as=5.661p ad=5.661p ps=35.34u pd=35.34u
XM18  fold_n     pgate_n    VDD        VDD        sg13_lv_pmos w=27.75u  l=0.5u  ng=5  as=5.661p ad=5.661p ps=35.34u pd=35.34u
* At 1.5 um the fold pole is fast enough for the hot, low-supply settling,
* and the outputs keep saturation at VCM - 0.35 V there. At 1 um the
* common-mode loop lost its gain at ff_hot.
XM19  fold_p     fold_p     VSS        VSS        sg13_lv_nmos w=28u     l=1.5u  ng=4  as=7.14p ad=4.76p ps=44.04u pd=29.36u
XM20  fold_n     fold_n     VSS        VSS        sg13_lv_nmos w=28u     l=1.5u  ng=4  as=7.14p ad=4.76p ps=44.04u pd=29.36u
XM21  OP         fold_n     VSS        VSS        sg13_lv_nmos w=20u     l=1.5u  ng=4  as=5.1p ad=3.4p ps=32.04u pd=21.36u  ; long for output resistance
XM22  ON         fold_p     VSS        VSS        sg13_lv_nmos w=20u     l=1.5u  ng=4  as=5.1p ad=3.4p ps=32.04u pd=21.36u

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
