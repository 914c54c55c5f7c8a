.. ==============================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. ==============================================================================

===================
Ganvar design notes
===================

Each entry is a failure met while the first circuit was built, with its cause
and the fix that was made. Figures name the bench and corner that showed them.

1 Clock generator and comparator
================================

1.1 Outputs driven twice
   Internal nets named en1, rst, pk2, srb and dpb were the same nodes as the
   ports EN1, RST, PK2, SRB and DPB, because SPICE names ignore case, so two
   gates drove each of those outputs. The internal nets were renamed.

1.2 Comparator hysteresis
   The StrongARM outputs first drove the upper NMOS of each NAND stack, whose
   channel is inverted in one latch state only. The unequal load repeated the
   previous decision at +/-1 mV in quant_resolve. The comparator outputs now
   drive the lower NMOS, which is inverted in both states.

1.3 Slow falling edge in the delay stage
   A 0.6 um PMOS made the falling edge of the delay stage twice as slow as the
   rising one, which gave a 3.75 ns P1E lead and a 2 ns EN lag at tt. A 4:1
   PMOS width and a stage without capacitors for the EN lag fixed both.

1.4 Gap floor in the cold
   The long-channel delays speed up when cold, and the P1/P2 gap fell to
   2.01 ns at ff, -40 C, 1.32 V. Larger MOS capacitors in the delay stage
   raised it to 2.14 ns there.

1.5 Decision flipped at the end of P2
   In mod_low at tt one decision made on a 4 mV input flipped at the falling
   edge of P2 while STROBE was still high. The DAC had used the first value and
   DOUT showed the second, so one bit of the bitstream was wrong and the error
   after sinc2 rose to 1.96 % of full scale (0.09 % for the ideal loop on the
   same input). ngspice crossed the edge in one 0.22 ns step, so part of the
   flip may be numerical, but the comparator had no reason to be evaluating
   there. STROBE now falls with P2E, so the StrongARM is in reset when P2 ends
   and the set-reset latch alone holds the decision, and D and DB leave the
   comparator through buffers, so the DAC-select gates do not load the latch.

1.6 Slow phase edges from the delay node
   When the clock generator was cut from 240 to 140 MOS, a phase driver hung
   directly on the slow delay node followed its ramp, and P1/P2 edges took
   1.4 ns at ss_cold with 0.7 ns of skew to their complements. Larger drivers
   only slowed the node further. The delay now ends in a long restoring
   inverter that drives every gate of its side.

1.7 Complement skew
   Complement inverters saw the slow edge of their loaded line, which gave
   0.6 to 0.7 ns of skew at ss_cold. Gates sized for about 0.6 ns edges and
   complement inverters twice the gate brought it under 0.5 ns.

1.8 Gap and enable lag after the cut
   Without the old lag cell the gap fell to 2.5 ns at tt and the enable lag to
   0.5 ns. A 0.7 um restoring inverter and a 0.5 um NMOS on the feedback input
   of the non-overlap gates restored the gap (2.27 ns at ff, -40 C, 1.32 V)
   and a lag near 1 ns. STROBE taken from that slowed node fell 0.8 to 1.2 ns
   late, so it takes the clock directly.

1.9 RANGE register stuck at ss_cold
   A keeper of 0.3/1 um nearly matched the long master inverter in the RANGE
   register, and RL did not change at ss_cold. Keepers are now 0.3/2 um with
   a normal master inverter. The slave is clocked by P2B and P2 behind a pass
   gate on CLK, so it opens only after P2 ends and follows the clock in reset.

2 Amplifiers and bias
=====================

2.1 Common-mode return ratio of the wrong sign
   With the CMFB opened, the output common mode returns through Cint1 to the
   inputs, and the roughly 1 V Early voltage of the NMOS tail makes that path a
   positive loop with a gain of 1 to 3 (stab1, ss_cold, wide range). The CMFB
   loop is now measured with the input common mode held, and the input loop
   with the CMFB closed is printed as its peak, which stays below 0.05.

2.2 Gate leakage on the DC paths of the stability benches
   At ff_hot the nA gate leakage of the large input pairs flowing in a 100 MOhm
   DC path moved the operating point by 60 mV and shunted the summing nodes, so
   the loop gain started near 90 degrees. The DC paths are now 1 MOhm in series
   with a very large inductor, and the sweep starts at 1 kHz.

2.3 Gain servo out of range
   The DC servo of amp_gain converged with the inputs at +/-37 V. It is now
   bounded by a 50 mV tanh.

2.4 PMOS tail margin
   The narrow replica feed devices of the bias block delivered 30 % less
   current than designed, which left the PMOS tail 28 mV of margin at ss_cold
   against 91 mV for the NMOS tail. Wider feeds and a VCMI set 60 % of the way
   from the NMOS limit to the PMOS limit fixed it.

2.5 Tail current falling at ss_cold
   Tail currents were 20 to 28 % lower at ss_cold than at tt, from
   channel-length modulation of the L = 0.5 um mirrors with the reference at
   Vds = Vgs and the tails at 0.15 V. The references now sit under copies of
   the input devices gated by VCMI, so they work at the tails' own drain
   voltage.

2.6 Second operating point of the bias block
   That reference had a dead operating point (VCMI at 0.28 V at ss_cold, 1.08 V
   at ff_hot). Cascoded replica feeds and a start-up follower remove it, which
   was checked with a supply ramp at five corners.

2.7 Slew-limited settling
   The first SVMA1 slewed at about 9 V/us and settled in 92 ns, because the
   class-AB peak is only A/C of the tail and the falling side is pulled by the
   CMFB sinks alone. The tail was raised from 90 to 250 uA and the mirror ratio
   from 1/4 to 1/3, which gave 85 ns at ss_cold. The settling row is still
   missed at ss_cold, see section 2.8 for the attempts and the fix.

2.8 Settling at ss_cold, recorded attempts
   The low-range settling row (80 ns) was met at tt and ff_hot and missed at
   ss_cold until the first integrator's switches were resized. The attempts,
   each run with settle at ss_cold:

   ========================================================  ==========
   Attempt                                                    t_settle
   ========================================================  ==========
   first cut, tail 90 uA, mirror ratio 1/4                    92 ns
   tail 250 uA, mirror ratio 1/3 (kept)                       84.1 ns
   mirror ratio 0.4 (1 dB less gain)                          83 ns
   bias decoupling doubled, amplifier unchanged               83.4 ns
   current moved to the PMOS pair, L = 1 um NMOS mirror       85.8 ns
   as above with larger tail-gate switches and decoupling     88.8 ns
   STROBE ending with P2E (section 1.5), switches as before   80.6 ns
   P2 summing-node gates doubled (40/20 and 120/60 um)        76.3 ns
   as above, gate returning units B to D to VCM 80/60 um      53.8 ns
   ========================================================  ==========

   The amplifier attempts moved the figure little. Their probes showed the
   bias lines kicked by the tail gates (VBN down 14 mV, VBP up 27 mV) and a
   slow drift of X1 late in P2. The limit was the 30/30 um gate that returns
   the bottom plates of units B to D to VCM in P2, which barely conducts at
   mid-rail at 1.08 V and -40 C. At 80/60 um the row is met at every corner
   (62.1, 53.8 and 53.0 ns).

3 Whole modulator and benches
=============================

3.1 Run time of the whole modulator
   A 41-period run of mod_wide at tt took 6.8 CPU minutes with reltol = 1e-4
   and a 0.2 ns print step, which ngspice also takes as its largest time step,
   so 256 periods would have taken about 43 minutes. Gear integration with
   reltol = 1e-3, the KLU solver and a 2 ns print step cut a 25-period run from
   215 to 63 s with the same bitstream, bit for bit. The clock generator was
   then cut from 240 to 140 MOS. Section 3.2 gives the settings that the runs
   finally needed. The short block benches keep reltol = 1e-4, because they
   resolve steps to 0.01 %.

3.2 Time step too small in the whole-modulator runs
   The runs stopped now and then with a time step too small at node vcm. The
   stops came at clock edges (4.3, 17.6, 22.7, 30.8, 37.7 and 45.1 us on
   different corners and settings) and once during the supply ramp, where the
   comparator was evaluating at its metastable point because the clock
   generator had powered up out of reset. Four changes removed every stop
   seen:

   * 2 pF of pad and ESD capacitance on VCM, VREFP and VREFN in the benches;
   * a gate capacitor that pulls the EN register's slave to VDD during the
     ramp, so the clock generator starts in reset, and a defined power-up
     state of the comparator's set-reset latch;
   * reltol = 5e-4 with itl4 = 50 and vntol = 1e-5;
   * a largest time step of 0.5 ns. With 2 ns steps in the quiet part of a
     half period, the first step after the next clock edge failed to
     converge (ff_hot at 7.52 us, passed with 0.5 ns).

3.3 Settling bench limited by its print step
   The settle deck first used a 0.05 ns print step, which made ngspice take at
   most 0.05 ns steps and the 10-period run take 3.5 minutes. A 0.5 ns step
   keeps the settling time resolved by interpolation and runs in 35 s.

3.4 Mid-rail input switches at ss_cold
   int1_dc at ss_cold gives a low-range input gain 2.8 % below the wide range
   (ratio_error_pct = -2.86, nominal, schematic), against 0.043 % at tt.
   At 1.08 V and -40 C the input transmission gates barely conduct near
   mid-rail, because the NMOS and PMOS thresholds with body effect add up to
   more than the supply. A sweep of a 10/20 um gate at L = 0.13 um gave
   16 kOhm at 0.6 V and 1.6 kOhm at 0.7 V, so the 8 pF low-range array does
   not settle in P1. Longer channels with the same W/L move the dead zone
   (L = 0.3 um: 0.64 kOhm at 0.6 V, 7 kOhm at 0.7 V) without removing it. This
   is not fixed yet. A bootstrapped or boosted-gate input switch is the likely
   cure, and the case stands in the pending list.
