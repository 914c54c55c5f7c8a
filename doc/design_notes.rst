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
   missed at ss_cold (section 2.8).

2.8 Settling at ss_cold, recorded attempts
   The low-range settling row (80 ns) is met at tt and ff_hot and missed at
   ss_cold. The attempts so far, each run with settle at ss_cold:

   ========================================================  ==========
   Attempt                                                    t_settle
   ========================================================  ==========
   first cut, tail 90 uA, mirror ratio 1/4                    92 ns
   tail 250 uA, mirror ratio 1/3 (kept)                       84.1 ns
   mirror ratio 0.4 (1 dB less gain)                          83 ns
   bias decoupling doubled, amplifier unchanged               83.4 ns
   current moved to the PMOS pair, L = 1 um NMOS mirror       85.8 ns
   as above with larger tail-gate switches and decoupling     88.8 ns
   ========================================================  ==========

   The probes of the last attempt show the cause. Switching a tail gate on
   takes its charge from the bias line, VBN drops by 14 mV and VBP rises by up
   to 27 mV, and both recover over more than 90 ns. With A0 near 40 dB the
   drifting operating point moves X1 by 2 to 5 mV between 60 and 90 ns, many
   times the 0.6 mV band. Not tried yet: charge compensation of the bias lines
   from the complementary enable, faster bias recovery, or shorter tails with
   less gate charge.

3 Whole modulator and benches
=============================

3.1 Run time of the whole modulator
   A 41-period run of mod_wide at tt took 6.8 CPU minutes with reltol = 1e-4
   and a 0.2 ns print step, which ngspice also takes as its largest time step,
   so 256 periods would have taken about 43 minutes. Gear integration with
   reltol = 1e-3, the KLU solver and a 2 ns print step cut a 25-period run from
   215 to 63 s with the same bitstream, bit for bit. The short block benches
   keep reltol = 1e-4, because they resolve steps to 0.01 %.

3.2 Time step too small at the reference pins
   The low-range run stopped at 4.3 us with a time step too small at node vcm,
   just after a falling edge of P2. The pins VCM, VREFP and VREFN now carry
   2 pF of pad and ESD capacitance in the benches, which removed that stop.
   Later runs still stopped in the same way at the same clock event at other
   times (tt at 17.6 us, ff_hot at 37.7 and 45.1 us). itl4 = 50 with
   vntol = 1e-5 removed the stop at tt.

3.3 Settling bench limited by its print step
   The settle deck first used a 0.05 ns print step, which made ngspice take at
   most 0.05 ns steps and the 10-period run take 3.5 minutes. A 0.5 ns step
   keeps the settling time resolved by interpolation and runs in 35 s.

3.4 Mid-rail input switches at ss_cold
   int1_dc at ss_cold gives a low-range input gain 2.8 % below the wide range
   (ratio_error_pct = -2.79, nominal, schematic), against about 0.05 % at tt.
   At 1.08 V and -40 C the input transmission gates barely conduct near
   mid-rail, because the NMOS and PMOS thresholds with body effect add up to
   more than the supply. A sweep of a 10/20 um gate at L = 0.13 um gave
   16 kOhm at 0.6 V and 1.6 kOhm at 0.7 V, so the 8 pF low-range array does
   not settle in P1. Longer channels with the same W/L move the dead zone
   (L = 0.3 um: 0.64 kOhm at 0.6 V, 7 kOhm at 0.7 V) without removing it. This
   is not fixed yet. A bootstrapped or boosted-gate input switch is the likely
   cure, and the case stands in the pending list.
