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
   int1_dc at ss_cold gave a low-range input gain 2.8 % below the wide range
   (ratio_error_pct = -2.86, nominal, schematic, 2 pF unit), against 0.043 %
   at tt. At 1.08 V and -40 C the input transmission gates barely conduct
   near mid-rail, because the NMOS and PMOS thresholds with body effect add
   up to more than the supply. A sweep of a 10/20 um gate at L = 0.13 um gave
   16 kOhm at 0.6 V and 1.6 kOhm at 0.7 V, so the low-range array did not
   settle in P1. Longer channels with the same W/L moved the dead zone
   (L = 0.3 um: 0.64 kOhm at 0.6 V, 7 kOhm at 0.7 V) without removing it.
   With the 4 pF unit and the same gates the error grew to -8.51 %. The input
   switches, the VCM returns of units B to D and the VREFP DAC switches are
   now bootstrapped (section 5), which gives 0.006 % at ss_cold.

3.5 Time step too small after the mend
   With the bootstrapped switches, the class-AB amplifier and the heavier
   wire loads, mod_low at tt stopped at 51 us with a time step too small at
   node vcm, about 6 ns after a rising clock edge, where P1 starts and the
   VCM returns of units B to D turn off. The five other runs of the same CI
   run finished. The whole-modulator runs now add a shunt of 1e12 ohm on
   every node, for nodes of the bootstrap switches that float between
   phases, and allow 100 iterations before a time step is cut. In the next
   CI run mod_low stopped the same way at ss_cold after 40 us. The runs now
   use reltol = 1e-4, as the block benches do, which none of those has
   stopped at. A 25-period run of mod_low at ss_cold took 219 CPU seconds
   there, which scales to about 39 CPU minutes for a full run, so the
   benches may run 100 minutes. Whether this removes the stop is shown only by the next CI
   run.

3.6 Run time and truncation tolerance
   The reltol = 1e-4 of section 3.5 removed the stop on the schematic, and
   the CI run of commit a3c5326 passed, but each whole-modulator run took
   about 35 CPU minutes. Runs of the low range over 50 periods at tt (nine of
   them in reset, schematic, ``signoff sim`` of copies of the deck under
   build/) gave the CPU minutes and bitstreams below, each bitstream read at
   the fall of P1E and compared with the first.

   ===============================================  ===========  ==============
   Setting                                          CPU minutes  Decisions
   ===============================================  ===========  ==============
   Gear, trtol 7, steps of at most 0.5 ns           6.56         reference
   Gear, trtol 7, 2 ns                              5.63         same
   Gear, trtol 7, 5 ns                              5.65         same
   Gear, trtol 20, 2 ns                             4.14         same
   Gear, trtol 50, 2 ns                             3.28         same
   Gear, trtol 100, 2 ns                            2.84         4 of 42 differ
   trapezoidal, trtol 7, 2 ns                       4.32         same
   trapezoidal, trtol 30, 2 ns                      2.98         same
   ===============================================  ===========  ==============

   Full runs with trapezoidal steps at trtol 30 took 18.0 CPU minutes for
   mod_low at ss_cold and 17.2 for mod_wide at tt, but mod_low at ff_hot
   stopped with a time step too small at node vcm at 16.02 us, 3.1 ns after a
   rising clock edge as P2 fell. A rerun of that case up to the stop,
   saving every node from 15.98 us, showed the boosted gates and top plates
   above VDD as they are meant to be and no node more than 2 mV below
   ground, so the cause was not found. Gear at trtol 50 ran
   mod_low at ss_cold in 20.5 and at ff_hot in 24.8 CPU minutes, with
   error_pct 0.19 and 0.11 %, and is the setting now used.

   With int1 extracted the MOS count of int1 grows from 213 to 556, since
   Magic gives every drawn segment as a device of its own, and the runs take
   1.75 times as long (50-period run, 5.21 against 2.98 CPU minutes). Full
   runs of mod_low with the drawing before the shields took 41.2 and 42.9
   CPU minutes at ff_hot and tt. Joining parallel segments into one device
   each brought the count to 256, but gave a settle step 3 ns faster than
   Magic's netlist at tt, which was not explained, so the runs keep
   Magic's netlist. On the shielded drawing the six runs took 39.7 to 41.8
   CPU minutes each (CI run of commit 2b5bcaa), without a stop. The
   whole-modulator run time stands in the pending list.

3.7 Summer reset at ss_cold
   The summer had no bench of its own, and the model takes it as its
   capacitors alone, so nothing showed that QP and QN were not reset at
   ss_cold. Each P2E must return them to VCM through a transmission gate at
   mid-rail, which barely conducts at 1.08 V and -40 C (section 3.4), while
   X1 and X2 step them through Cff1 and Cff2. What is left adds the last
   comparator input to the next one, a pole in the loop filter that the
   model does not have. summer_reset (datasheet, section 4) opens the loop
   at DSEL and drives the comparator input to about 0.1 V on each range.
   With the 2/2 um reset gates it left 45.96 mV on the wide range and
   39.52 mV on the low range at ss_cold (signoff sim at commit 966461f
   with the summer of commit 32a745a). Reset gates of 8, 12 and 16 um left 3.06, 0.72 and
   0.22 mV on the wide range and 1.25, 0.31 and 0.15 mV on the low range
   (signoff sim at ss_cold on copies of commit 32a745a with the deck at
   0.5 ns steps). The plate returns of Cff0 (1/1 and
   2/2 um) were read in a copy of that deck. At the end of P2 they left up
   to 3.3 mV differential on the wide-range plates and 2.4 mV on the
   low-range part, while the input switches followed the input within
   0.08 mV at the fall of P1E. The reset gates are now 16/16 um and the
   returns 3/3 and 6/6 um, which give the figures below (signoff sim
   signoff/ganvar.toml summer_reset at commit 966461f, mV).

   ==========================================  =======  =======  =======
   Figure                                      tt       ss_cold  ff_hot
   ==========================================  =======  =======  =======
   QP - QN left, wide range                    0.012    0.288    0.0005
   QP - QN left, low range                     0.0015   0.039    0.0012
   Cff0 plates from VCM, wide range            0.0027   0.396    0.0005
   Low-range part of Cff0 from VCM             0.0016   0.022    0.0011
   ==========================================  =======  =======  =======

   The wider gates hold QP and QN firmly at VCM in P2E, so X1 sees all of
   Cff1 as load, and the low-range step of settle at ss, 1.08 V, 105 C with
   capacitors wcs took 80.75 ns against 80.18 ns (signoff sim
   benches/crossings.toml on copies of commit 966461f with the summer
   before and after).

   The first crossing runs of summer_reset left every row unmeasured,
   because signoff takes a figure a hundred times below its limit for one
   printed in another unit. The bench now names its four figures in
   as_printed, and its bench and rows live in benches/summer.toml, which the
   sign-off and crossings configurations both include.

4 Class-AB amplifier and noise
==============================

Figures in this section come from the schematic, with the bench and corner
named. Settling figures are given as tt / ss_cold / ff_hot.

4.1 Noise and margin of the first folded amplifier
   The first folded SVMA1 (240 uA tail, 40/1 um mirror unit, 4 pF wide-range
   load) gave 18.6 uV at ff_hot (noise) and 44.1 degrees of differential
   phase margin at ff_hot on the wide range (stab1). The mirror devices ran
   at low overdrive and carried 37 % of the noise power, and folding doubles
   the output Gm against the pair's gm, which doubles the pair's sampled
   noise. A 6 pF load and a narrower mirror unit fixed both.

4.2 Slow tail turn-on
   With a 30/1.35 um mirror unit, settle gave 91 ns at ss_cold. The tail rose
   from 122 to 240 uA over 80 ns because the tail-gate charge kicked VBN
   down, and the output peaks were 66 and 44 uA (ratio 2.7). A tail of
   300 uA gave 84.8 ns at ss_cold but 86.7 ns at tt and 92.6 ns at ff_hot with
   12 % overshoot, 511 uA while on and 44 degrees at ff_hot, so it was
   dropped.

4.3 Ringing
   The row was then missed at tt and ff_hot while met at ss_cold. The
   mirror-node pole near 40 MHz sat close to the loop's 21 MHz unity-gain
   frequency, which left 47 to 50 degrees and ringing. Recorded attempts
   (settle, ns):

   ============================================  =====================
   Attempt                                        tt / ss_cold / ff_hot
   ============================================  =====================
   240 uA tail, unit 20/1 um                      86.9 / 72.0 / 79.0
   270 uA, NMOS fold mirror at L = 1.5 um         79.4 / 62.6 / 71.5
   270 uA, fold mirror at L = 2 um                80.2 / 64.0 / 72.3
   mirror ratio 7:5:2                             89.5 at tt
   B = 46 um                                      83.0 at ff_hot
   B = 45 um                                      80.5 at ff_hot
   fold mirror at L = 2.5 um                      85.3 at ff_hot
   unit 22.2/0.9 um, 270 uA tail (kept)           78 / 70 / 70
   ============================================  =====================

4.4 Slew ratio below 3
   The tail droops at turn-on and the rest currents end up unequal, which
   left the smallest ratio of peak to rest current at 2.48 at ss_cold with
   4 pF on VBN. 12 pF gave 2.95, while 16 and 24 pF slowed VBN's recovery and
   settle rose to 77.6 and 86.6 ns at ss_cold. VBN now carries 14 pF.

4.5 Input pair width
   A 320 um pair gave 16.75 uV at ff_hot (noise) and 51 mV of tail margin,
   480 um gave 15.89 uV, each at L = 2 um. The pair was made 640 um, and is
   480 um at L = 1.5 um since section 4.12.

4.6 Short tail device
   A tail at L = 0.35 um, to cut its gate charge, drew 221 uA instead of
   370 uA in the kit's short-channel model and was reverted.

4.7 Second integrator late at ss_cold
   X2 settled to 0.1 % only 2.8 ns before STROBE at ss_cold, because X1 parks
   through a 10/10 um gate that barely conducts at mid-rail. 30/30 um park
   gates gave 24 ns of margin.

4.8 Second noise analysis
   The P1 noise analysis after the P2 one failed its operating point with
   too many iterations. A reset between them fixed it.

4.9 Output copies below the area rule
   The PMOS output copies are 20 and 25 um^2, below the 40 um^2 of the offset
   budget, because a 40 um^2 unit lowered the phase margin to about 47
   degrees at ff_hot and its ringing pushed settling to 87 ns at tt. A
   30-sample servo run at tt outside the project gave an offset sigma of
   0.20 mV for SVMA1, inside its 0.8 mV budget.

4.10 Settling and noise after the switches were bootstrapped
   With the bootstrapped switches and the larger summing-node gates of the
   4 pF unit, the low-range step rang (ringing near 28 MHz, 5 % overshoot)
   and settle gave 80.8 ns at tt and 81.7 ns at ss_cold, while noise gave
   16.15 uV at ff_hot, because the gates add capacitance at the summing
   nodes. The attempts, each run on the schematic:

   ==================================================  ===================  ==============
   Attempt                                             settle tt / ss_cold  noise ff_hot
   ==================================================  ===================  ==============
   mirror L = 0.9 um, 6 pF load (merged circuit)       80.8 / 81.7 ns       16.15 uV
   mirror L = 0.65 um, 6 pF load                       72.9 / 71.9 ns       16.62 uV
   as above, summing-node gates 60/30 and 120/60 um    not run              16.29 uV
   mirror L = 0.75 um, 8 pF load                       76.1 / 76.8 ns       15.43 uV
   mirror L = 0.65 um, 8 pF load                       72.9 / 71.9 ns       15.65 uV
   mirror L = 0.5 um, 8 pF load                        see section 6.3      16.09 uV
   as above, load switch 80 um wide (kept)             see section 6.3      15.98 uV
   ==================================================  ===================  ==============

   The shorter mirror raises the mirror pole, which gave 61 degrees of
   differential margin at ff_hot against 56 (stab1), and the larger load
   lowers the sampled noise of svma1 on the wide range. The 8 pF load is
   above the 4 to 6 pF first planned, because the shorter mirror adds noise.
   The 0.5 um mirror that the drawn int1 needs (section 6.3) raised the
   noise again, and a wider load switch, whose resistance adds to the
   sampled noise, brought it back under 16 uV. A 10 pF load stopped the
   noise bench's operating point and was not pursued.

4.11 Noise bench operating point
   With the wider load switch the operating point of the noise bench failed
   at ss_cold in the CI run, through gmin and source stepping alike, while tt
   and ff_hot converged. More iterations did not help. A shunt of 1e12 ohm
   on every node made it converge and left the tt and ff_hot estimates
   unchanged to the last digit printed.

4.12 Low-range settling at 105 C and 1.08 V
   make crossings had given 76.3 ns of low-range settling at ss, 1.08 V,
   105 C, but benches/crossings.toml gave that crossing and ff_hot_low and
   ff_cold_high typical resistors and capacitors, where the crossings are
   meant to take the passives of their process corner. With capacitors wcs
   settle gave 80.18 ns on the drawing of commit 32a745a, and a new bench,
   settle_steps, which alternates full-scale steps up from zero and back
   for eight periods, gave 80.18, 81.37, 81.21 and 81.06 ns for its four
   steps up. With the summer of section 3.7 they rose to 80.75 and 81.92 ns.
   In weak inversion the pair's gm falls with temperature, so the linear
   tail is slowest there (tau 8.45 ns against 6.06 ns at tt), and X1 still
   overshot by about 1.3 % and returned through the band late. The three
   crossings now name their passives, and settle_steps stands with a row
   in the crossings configuration. The attempts, each with int1 drawn anew
   and extracted (signoff sim benches/crossings.toml at ss_hot_low on copies
   of commit 966461f, ns):

   ==========================================================  ======  ============
   Attempt                                                     settle  settle_steps
   ==========================================================  ======  ============
   as drawn, summer of section 3.7                             80.75   81.92
   tail 29x (290 uA)                                           76.87   not run
   fold mirror and NMOS outputs at L = 1.5 um                  79.22   not run
   both of the above                                           75.45   76.98
   tail 28x, fold and outputs at L = 1.5 um                    77.29   78.72
   fold and outputs at L = 1 um                                77.69   not run
   pair 480/1.5 um, fold and outputs at L = 1.5 um (kept)      71.45   73.26
   ==========================================================  ======  ============

   A larger tail drew 519 uA while on at ff_hot (tail 29x) and 502 uA
   (28x), above the plan's 500 uA. At L = 1 um the common-mode loop of
   stab1 fell below unity gain at ff_hot. The kept pair has the same W/L
   and current, and a quarter less gate area on the summing nodes, so the
   feedback factor rises. It also lowered the noise estimate at ff_hot from
   20.98 to 19.46 uV and the current while on at ff_hot from 484 to 481 uA,
   and raised the 3 sigma offset at tt to 2.62 mV from 2.29 mV (int1_dc,
   30 samples) and the settle step error at ff_hot to -1.38 %. The bias
   block's pair replicas stay at L = 2 um with SVMA2's pair, and against
   them the shorter pair needs more gate voltage at the same VCMI, so the
   tail margin of SVMA1 at ss_cold fell from 69.3 mV (stab1, CI run of
   commit 2b5bcaa) to 54.4 mV (CI run of commit aece08a), still above the
   plan's 50 mV. The fold
   mirror at 1.5 um lowers the Vdsat of the NMOS outputs. The trial
   stab1 runs first read that margin from the bench's replica of XM21,
   still at L = 2 um. The replica now follows svma1, as
   tests/test_bench_copies.py requires, and the margins in
   doc/crossings.rst come from the corrected bench.

   The excursion deck's low-range phases that drive X1 negative from a
   positive state (P2 4 and 5) settle in 90.1 and 85.5 ns at tt against
   90.5 and 86.5 ns on the drawing of commit 32a745a (signoff sim
   benches/review.toml excursion, and the model bench in the CI run of
   commit aece08a), with a tail of about 12 ns. Neither is the row's case,
   whose step starts from zero, and the model takes the slowest of these
   fits for the low range.

5 Bootstrapped switches and reset state
=======================================

5.1 Bottom plate below ground
   In the first bootstrap cut the boot capacitor's top plate shared its
   charge with the gate after the bottom plate had been released, so the
   bottom plate fell 0.28 V below ground and the largest terminal voltage
   reached 1.20 VDD at ff_hot (boot_stress). The bottom plate is now held
   until the gate has taken its charge.

5.2 Early lift
   A device that pulled the bottom plate to the input at turn-on lifted the
   top plate 1.5 V above a still uncharged gate at ff_hot. It was removed.

5.3 Boot capacitor drained at turn-on
   The phase leads its complement, so the gate discharge path was still open
   when the lift began. The sequence is now driven by the complement alone.

5.4 Internal nodes beyond the rails
   Weak, slow inverters inside the cell let the switch edges couple through
   and bumped internal nodes 0.12 V beyond the rails. Normal inverters and
   small wire loads on those nodes fixed it.

5.5 Reset overlapping P2
   int1_dc gave a ratio error of -13.7 % at tt, because RST taken straight
   from the clock edge overlapped the last 2 ns of P2 and pulled X1. RST is
   now the NOR of the run state and P2.

5.6 PMOS stress on the VREFP switch
   A series tracking device limited the lift to the on level less a
   threshold and left 1.25 V on a PMOS at ss_cold. It was removed.

5.7 Clock generator powering up running
   With the gated RST, the enable latch powered up running at ss_cold, P2
   stayed high through the supply ramp and the first step on int1_hold was
   1.33 % off. A 40 fF load on the run node and a larger power-up device
   start the generator in reset at every corner.

5.8 VREFP DAC switch
   A transmission gate to VREFP (0.84 V at 1.08 V supply) has both halves
   nearly off at ss_cold, 3.2 ns of R_on*C for 20/40 um. It is bootstrapped.

5.9 First step after reset
   On int1_hold the first P2 after EN delivered 45 % of its step at ss_cold
   and 90 % at tt with the 4 pF unit and transmission gates. Two causes were
   found: the reset did not hold the integrator through power-up and through
   the end of P2, and the P2 switches were too slow for the 4 pF unit. With
   both mended the first step is within 0.2 % of the later ones at every
   corner (int1_hold, first_step_error_pct). The share of each cause was not
   separated.

5.10 Bootstrap stress, recorded attempts
   boot_stress drives 1.2 times full scale on the wide range and prints the
   largest terminal voltage of any bootstrap device as a ratio to VDD. Nine
   versions of the cell were run at ff_hot. The first gave 1.20 (section
   5.1) and the last 1.047 at ff_hot, 1.055 at tt and 1.073 at ss_cold. The
   remaining excess lasts about 0.1 ns at the switch edges: the bottom plate
   dips below ground while the gate takes its charge, and at turn-off the
   gate stays up to 1.16 V above a bottom plate already at ground. The clock
   lines also overshoot the rail by about 5 mV, which alone gives 1.004. The
   row stands in the pending list with its best figure. When the layout came,
   the cell's wire loads on its small nodes had to become devices, since LVS
   finds no device for a wire load. Without them the figure at ff_hot rose to
   1.11. Gate capacitors of the same value brought it back to 1.051 at
   ff_hot, but gave 1.077 at tt and 1.213 at ss_cold, where the gate
   capacitance of a MOS depends on its bias. The boost is only
   about 0.78 VDD at ff_hot, because the boot capacitors share charge with
   the gate. Larger boot capacitors would raise it and were not tried.

5.11 EN1 pulse at the end of reset
   As reset ended, EN1 went high for about 0.3 ns, to full swing at tt and
   ff_hot and to about 0.25 VDD at ss_cold. The pulse joined the discharged
   tail gate of SVMA1 to VBN, which dipped by 4.5 mV at tt and was still
   2.2 mV low 1 ns before the first P1 ended, and the SVMA1 output peaks in
   the first P2 came out about 2 % low. EN1B was the NAND of n1b, P1B and
   run, and the three inputs are all high at the end of reset just as at the
   end of a P1. When run rose, n1b still had to fall through the long NMOS on
   its P2B input, 0.33 ns at tt, while run pulled EN1B below mid-rail in
   0.18 ns. clkgen_phases had not shown the pulse, because its 0.1 pF load
   filtered EN1 to 0.003 VDD. The core loads EN1 with the SVMA1 gates and a
   20 fF wire only.

   EN1B is now gated by started instead of run. started comes from a latch
   of an OAI21 and an inverter, set by P1 and cleared by run, so it cannot
   rise before n1b has fallen, and it is static high at every later end of
   P1. clkgen_phases now loads EN1 and EN1B as int1 does and prints EN1's
   peak from the edge that takes EN to the end of the first P1
   (first_en1_peak_vdd). The lighter load shortens the EN1 figures of that
   bench (en1_lag_ns 1.047 to 0.795 ns at tt) in both generators.

   The figures below were taken with the generator before and after the
   change. first_en1_peak_vdd is from signoff sim benches/review.toml
   clkgen_phases with the int1 load, the settling and step figures from
   signoff sim signoff/ganvar.toml settle, and the EN1, VBN and SVMA1 figures
   from copies of that settle deck that save the clock generator lines. The
   VBN figures are taken against its level 2 ns before the clock edge that
   takes EN. The peaks are those of XM15 and XM22 of SVMA1 in the first P2.

   =================================  ===============  ===============  ===============
   Figure                             tt               ss_cold          ff_hot
   =================================  ===============  ===============  ===============
   first_en1_peak_vdd, clkgen_phases  1.004 / 0.0002   0.246 / 0.0001   1.005 / 0.0002
   EN1 peak in settle (V)             1.207 / 0.0003   0.280 / 0.0002   1.327 / 0.0004
   VBN dip before P1 (mV)             4.48 / 0.89      0.85 / 0.86      4.72 / 0.83
   VBN 1 ns before P1 ends (mV)       -2.23 / -0.84    -0.86 / -0.86    -3.24 / -1.74
   SVMA1 source peak (uA)             85.5 / 87.3      84.6 / 84.6      98.5 / 100.2
   SVMA1 sink peak (uA)               76.4 / 77.8      71.8 / 71.8      90.1 / 91.6
   t_settle_ns                        60.11 / 59.29    64.65 / 64.65    61.17 / 60.57
   step_error_pct                     -0.300 / -0.301  -0.283 / -0.283  -0.365 / -0.366
   =================================  ===============  ===============  ===============

   The dip left after the change comes with the rise of P1 and is the same
   at every corner. Every other figure of clkgen_phases moved by at most
   3 ps, except first_p1_short_ns by 11 to 22 ps, and the supply current by
   less than 0.12 uA, with rst_ok and range_step_ok still 1. At tt, slew1,
   which has ideal phases, gives 87.6 and 78.1 uA peaks and settles in
   59.28 ns, against the 59.29 ns of settle now. int1_hold gives a
   first_step_error_pct of 0.179 % before and 0.178 % after (signoff sim
   signoff/ganvar.toml int1_hold, tt). When EN is taken low, EN1 still falls
   about 1.2 ns before P2 ends (1.19 ns before and 1.21 ns after the change,
   copies of clkgen_phases at tt with EN taken low at edge 13).

5.12 Pins joined to VSS at the switch edges
   int1_pins showed the VCM pin delivering 0.785, 0.459 and 1.433 pC a
   period beyond what units B to D need at tt, ss_cold and ff_hot (low
   range, 50 mV DC input, int1 extracted, signoff sim at commit e4b1070),
   0.454, 0.385 and 0.505 pC of it in the gap after P2. INP took 0.17 to
   0.19 pC at the end of P1 and VREFP 0.15 to 0.18 pC at the end of P2. The
   same deck with every bootstrap switch cut down to its sampling device
   and an ideal gate at A + VDD gave 0.020 pC beyond the array's need (tt,
   schematic, a run outside the project). XMI, whose gate is the boosted
   gate, still conducts while XMB grounds the bottom plate at turn-off, so
   the pin is joined to VSS through the plate link. At the start of P2 the
   circuit draws +0.20 to +0.32 pC from VCM where the ideal gate gives
   -0.27 to -0.35 pC, so the turn-on likely does the same while hold still
   grounds the plate, which was not isolated.

   A first mend gave XMI a gate of its own, driven by a latch powered from
   the boot capacitor, set through a cascoded pull-down at turn-on and reset
   at turn-off by a 6 um cap_cmim kicked from a new inverter output. The
   narrower hold pull-up (0.5 um) then let the bottom plate go to ground
   only after the link had opened. On a bench of the cell alone a VCM return
   drew 33 fC at a 155 uA peak per turn-off against 117 fC and 657 uA, and in
   the extracted core at tt the end-of-P2 charge from VCM fell from 0.44 to
   0.20 pC and the VCM dip from 36 to 17 mV (a closed-loop copy of the
   settle deck, 18 periods, outside the project). Settling held (68.1,
   73.7 and 68.9 ns), but int1_dc read an offset of -14.06 mV and a ratio
   error of 4.045 % at ss_cold and 0.367 % at ff_hot (signoff sim, samples
   left out), with the low-range DAC step 665.6 mV against 596.5 mV. The
   latch holds its on state at ss_cold only through a weak keeper, and the
   extracted kick node couples 24 to 31 fF to the link, which likely flips
   it during the phase. boot_stress rose to 1.300, 1.408 and 1.129 VDD,
   because the slower hold left the node between its two pull-downs
   floating and coupled to -0.36 V. The kick capacitor had first been drawn
   in a capacitor column, where its tracks took about 140 fF, drained the
   boot capacitor at turn-on and held int1 alone at 93 ns at ss_cold. The
   mend was not taken, the switch is as before, and the VCM charge row
   stands in the pending list. A keeper strong enough at ss_cold, a
   shielded or cascoded kick and a pull-down on the hold stack are the next
   steps.

5.13 Top plates of units B to D opened with P2E
   Driving P2L from P2E, so that the top plates of units B to D open ahead
   of their VCM returns, took settling to 93.2 ns at every corner with a
   -2.32 % step at ss_cold (settle, signoff sim), because the 160 um
   switches opening while SVMA1 still integrates put charge on the summing
   node late in P2. It was taken back. With the present phases the top
   plates open about 2.4 ns before the return's gate comes down at tt,
   which was not shown at the other corners.

6 Drawn first integrator
========================

6.1 DRC on the drawing script
   The kit's deck found, one after the other: a drain riser left of the
   drain strap on 2 um devices (M2.d), a notch between a small capacitor's
   via stub and its plate (TM1.b), 0.4 um via pads on 0.6 um track pitch
   (M4.b), single-connection tracks below the minimum area (M4.d), a boot
   capacitor via outside the inset top plate of a small cap_cmim (TV1.d),
   notches in shared PMOS wells (NW.b) and a gate strap too near the drain
   pads on 0.3 um fingers (M1.b). Each was mended in the script, which now
   passes with no error.

6.2 LVS against the schematics
   The CMFB capacitors of SVMA1 were left open, because a via stack was drawn
   over an empty layer range. The schematics' estimated wire loads have no
   device in the layout, so LVS compares with the schematics less those
   lines (make layout writes them to build/lvs). The bootstrap switch used
   wire loads to set its turn-on order, and those are now gate capacitors.

6.3 Placement and settling
   With SVMA1's mirrors spread over both device rows, the mirror gates
   carried about 50 fF more each and the extracted settling at tt rose from
   71 to 89 ns. SVMA1 is now kept together at one end. With the class-AB
   amplifier and the bootstrapped switches the extracted int1 rang and took
   89.4, 88.1 and 82.4 ns at tt, ss_cold and ff_hot (settle, L = 0.9 um
   mirrors). The 0.5 um mirrors brought it to 76.0 and 74.2 ns at tt and
   ss_cold (section 4.10).

6.4 Ratio error on the extracted int1
   With the extracted int1 in int1_dc, the low-to-wide ratio error was -1.1
   to -1.4 % at tt (five mismatch samples run) against 0.013 % on the
   schematic. The extraction showed top plates coupled to the bottom plates
   of other units, mostly between neighbouring Metal4 tracks at 0.25 um
   spacing in the channel and between the Metal3 verticals of the array
   columns. The bottom plates of units B to D move with the input on the low
   range only, so such coupling changes the low range's input charge against
   the wide range's.

   The channel now holds the top plates and summing node of each side in a
   group of their own, with a VSS shield track above and below each group.
   Each array column has a VSS vertical ahead of its top-plate verticals and
   another ahead of its bottom-plate verticals. The shields are joined to the
   dummy ring and, at both ends of the channel, to the VSS tracks. Coupling
   to VSS leaves the ratio as it is. The couplings below come from
   ``signoff extract signoff/int1.toml int1``, before (a3c5326) and after the
   change.

   ==============================  ==========  ==========
   Coupling                        Before      After
   ==============================  ==========  ==========
   TBN to BBN (same unit)          163.8 fF    20.6 fF
   TAN to BAN (same unit)          113.1 fF    6.5 fF
   TAN to BBN                      102.6 fF    1.1 fF
   TBP to BBP (same unit)          95.9 fF     20.7 fF
   TBN to BBP                      76.2 fF     1.6 fF
   TAP to BAP (same unit)          57.1 fF     6.5 fF
   TBP to BAP                      47.7 fF     1.2 fF
   SUMP to BAP                     41.4 fF     0.2 fF
   SUMN to BAP                     40.9 fF     0.1 fF
   ==============================  ==========  ==========

   Between a top plate or summing node and another unit's bottom plate the
   largest is now 1.6 fF (TBN to BBP). What remains within a unit is mostly
   the edge capacitance of the cap_cmim itself, 2.9 fF for one 2 pF half
   extracted alone, so it grows with the unit and leaves the ratio alone.

   The table below gives int1_dc with the extracted int1 and the other
   blocks on their schematics. The mismatch figures come from ``signoff sim
   signoff/ganvar.toml int1_dc --corner tt --out build/runs/int1_dc_tt`` (30
   samples), which also ran the nominal circuit at tt. The nominal figures at
   ss_cold and ff_hot come from ``signoff sim signoff/ganvar.toml int1_dc
   --corner ss_cold,ff_hot --samples 0``. Mismatch was run at tt only.

   ===========================================  ========  ========  ========  ========
   Figure                                       tt        ss_cold   ff_hot    Limit
   ===========================================  ========  ========  ========  ========
   Ratio error, nominal (%)                     -0.032    0.028     0.251     +/-0.3
   Ratio error, mean - 3 sigma (%)              -0.128                        -0.3
   Ratio error, mean + 3 sigma (%)              0.078                         0.3
   Offset, low range, nominal (mV)              1.17      1.15      1.07      +/-4
   Offset, low range, mean - 3 sigma (mV)       -0.19                         -4
   Offset, low range, mean + 3 sigma (mV)       2.52                          4
   ===========================================  ========  ========  ========  ========

   The same bench with int1 drawn by the script of a3c5326 gave -1.07 % and
   -1.03 % of ratio error and 0.23 and -0.07 mV of offset at tt and ff_hot.
   The nominal ratio error now moves by 0.28 % from tt to ff_hot, against
   0.04 % on the drawing before and 0.02 % on the schematic (0.029 % at
   ff_hot, ``--schematic``). At ff_hot the positive and negative input steps
   of the low range differ by 1.5 mV, and at tt by 0.1 mV. The row keeps
   0.05 % of margin there, and section 6.6 traces the cause.

   The shields load the summing nodes and top plates, so the extracted
   settling, 67.5 to 73.7 ns over the three corners before, is now 75.9,
   73.6 and 68.1 ns at tt, ss_cold and ff_hot (``signoff sim
   signoff/ganvar.toml settle``). signoff/ganvar.toml now simulates int1
   from its drawing.

6.5 Area
   The eight bootstrap switches add about 150 small devices, which make each
   device row about 535 um long against a 440 um capacitor block, so int1
   comes to 128,900 um2 (int1.area_um2 from ``signoff run
   signoff/int1.toml``) against the target below 100,000 um2. The shields
   added 2,500 um2 with eight more tracks and two more slots in each array
   column. Rows no longer than the capacitor block would still leave about
   105,000 um2, so the target also needs a shorter channel or a denser
   capacitor block. Neither was tried.

6.6 Offset and ff_hot ratio after the shields
   The shielded drawing missed the stretch row of the low-range offset
   (+/-2 mV), with a mean of 1.17 mV and an upper 3-sigma bound of 2.52 mV
   at tt (int1_dc, 30 samples), against 0.23 mV nominal on the drawing
   before. The row of the specification (+/-4 mV) is met. The nominal ratio
   error at ff_hot also rose, to 0.251 % (section 6.4).

   Neither comes from the shields' load on the plates. The extraction was
   copied and edited so that chosen couplings took their values from the
   drawing before, and int1_dc was run nominal on each copy through the
   cell's extracted key (``signoff sim`` with configurations that were not
   kept). The results are given below.

   ================================================  ======  ========  ========
   Couplings set back                                Corner  Offset    Ratio
   ================================================  ======  ========  ========
   none (shielded drawing)                           tt      1.17 mV   -0.032 %
   top plates and summing nodes to VSS               tt      1.17 mV   -0.032 %
   EN1 and the mirror gates of SVMA1                 tt      1.17 mV   -0.070 %
   none (shielded drawing)                           ff_hot  1.07 mV   0.251 %
   every one between nets other than plates and VSS  ff_hot  0.17 mV   0.024 %
   among the clock lines                             ff_hot  1.04 mV   0.252 %
   of SVMA1's own nets                               ff_hot  1.07 mV   0.039 %
   of the bootstrap switches' own nets               ff_hot  0.69 mV   0.245 %
   ================================================  ======  ========  ========

   Both come from couplings between the other nets, which changed because
   the channel's other tracks were packed anew around the shield groups. The
   ff_hot ratio error follows SVMA1's nets, where the mirror gates now
   couple 35.7 fF to each other (8.9 fF before) and 23.5 fF from EN1 to one
   of them (0.2 fF before). About 0.4 mV of the offset follows the nets of
   the bootstrap switches. Keeping SVMA1's gate tracks apart from each
   other and from EN1 is the next step, and was not drawn.

6.7 Settling row of int1 alone
   signoff/int1.toml judged the settling row of the drawn int1 with the
   settle bench, which holds the whole core, and signoff failed the row
   because clkgen, bias, int2, summer and quant have no layout. With those
   blocks on their schematics the row was met (75.1, 74.0 and 69.8 ns at tt,
   ss_cold and ff_hot, signoff sim of settle under the previous
   signoff/int1.toml on the current drawing). benches/int1_settle.sp now
   drives int1 alone. Its phases are sources with the clock generator's tt
   edges at the corner's supply, its bias lines come from the bias block's
   reference devices fed by ideal currents, and X1 carries Cs2, Cff1 and the
   core's wire as 0.48 pF per side. Just ahead of P2 its VBN lies within
   0.3 mV and its VCMI within 2.4 mV of the bias block's lines in the core
   bench at every corner (copies of both benches that print the two lines
   10 ns before P2). The extracted int1 settles in 75.2, 74.3 and 69.9 ns
   (signoff sim of settle and signoff run of signoff/int1.toml), within
   0.4 ns of the core bench. signoff accepts the bench's kit devices and
   ideal elements, and notes the 17 kit devices that are in no layout. The
   step error is 0.82 to 0.88 % against 0.41 to 0.59 % in the core bench,
   both inside the 2 % of the step row.

6.8 First step on the extracted int1
   With int1 extracted, int1_hold reads the first step after EN 1.91, 1.74
   and 2.14 % larger than the later ones at tt, ss_cold and ff_hot (CI run
   of commit 2b5bcaa), against 0.18 to 0.32 % on the schematic. The later
   steps of each sign agree within 0.02 %, so no sample is lost. A copy of
   the deck that saves X1, the summing nodes, P1, RST and EN1 (signoff sim
   at tt, not kept) shows X1 at 0 through reset and the first P1, and
   moving to 2.5 mV differential, with the summing nodes at 2.7 mV, as
   SVMA1 turns on at the end of the first P1. The first step is counted
   from that level, while each later one is counted from the end of the
   previous P2. The extracted offset, 1.17 mV against 0.46 mV on the
   schematic (section 6.6), is the likely source, which was not confirmed.
   The row stands in the pending list until the offset is brought down.

7 Model, decimator and flow
===========================

7.1 State unit of the model
   The first cut of the model took one unit of X1 as the measured DAC step
   over a1, so a DAC step off by some percent also rescaled the summer's
   weights and left the loop unchanged. A Cint1 short by a quarter then gave
   the same loop as the design. The summer weighs X1 and X2 against Cff0
   times the full scale, which is fixed by capacitors, so the unit is now
   0.6 V at both outputs and the measured step enters the integrator alone.

7.2 Summer and int2 coefficients
   a2, f1 and f2 were first design constants in the model, so no slip in the
   summer or int2 could move a model figure. They are now read from the
   capacitors of the netlist that the model bench is given. Trial sweeps of
   the model outside the benches, with the other parameters set near their
   tt figures and 12 uV of noise, showed how little a single-bit loop cares
   about some of them, because the comparator's gain adapts to
   v: f2 = 2 instead of 8 gave 83.5 dB and f1 = 4 gave 84.8 dB, against
   84.5 dB for the design. a2 = 1 gave 64.1 dB and f2 = 32 gave 70.4 dB, with
   X2 held at its swing. The planted model fault therefore draws Cint2 with
   the cell of Cs2 (a2 = 1).

7.3 Recovery from overload
   Recovery was first counted until X1 and X2 stayed within the largest
   values of the periods before the overload. After 64 periods at 1.2 times
   full scale the transistors' X2 rang down through -0.87 V and the states
   were still outside those bounds after the 48 periods of the run at
   ss_cold and ff_hot (agree runs at commit db34a5c). The
   transistors keep every decision at +1 for 12 periods after the input
   returns within full scale, the model with its hard clip for 8 (agree in
   the CI run of commit 1aa4b3b, every corner),
   because a saturated switched-capacitor integrator keeps the charge that
   it could not pass to its output. Recovery is now counted to the first
   decision against the overload's sign.

7.4 First valid decimator output
   The first cut raised VALID on the third output after reset. The bit
   register and the three integrators delay the 382-sample window by four
   samples, so that output still held the reset state, and the decimator
   bench failed it at edge 384. The fourth output is now the first valid
   one.

7.5 Leak in the DAC and offset steps of int1_dc
   The first agree runs gave an X1 error of 6.28 % of full scale at tt
   against 3 %, because the replayed model drifted by about 1 mV a period
   (agree by signoff sim at commit 884f5b7). int1_dc's periods 1 and 2 start
   from X1 = -D and from X1 = 0, so its offset step carries the leak of X1
   at D/2, 1.03 mV at tt with 0.69 % a period from int1_hold, and its DAC
   step half a leak as well. The model now takes both out, which brought
   the replay to 0.75, 1.85 and 1.22 % at tt, ss_cold and ff_hot on the
   recorded runs, and the agree bench gave 0.817, 1.914 and 1.243 % in the
   CI run of commit 1aa4b3b. The same term sits in int1_dc's offset figure, which the
   offset rows judge: on the low range it is about 0.5 mV of the 1.17 mV
   nominal offset at tt. The bench was left as it is, so the offset rows
   stay on the conservative side. Counting the steps from the level that
   each one starts at would remove the term from the bench itself.

7.6 Flicker in the noise figure
   The noise figure counted folded white noise alone. Flicker does not fold,
   and a slow error at SVMA1's input enters every P2 charge as Cs times that
   error. noise and noise_low now add the flicker entries of a .noise
   summary from 100 Hz to 20 kHz, referred to the input by the gain from
   SVMA1's input to X1, read with ac on a 0 V source in series with that
   input. This gave 9.50, 7.81 and 13.60 uV and totals of 15.16, 12.44 and
   20.98 uV at tt, ss_cold and ff_hot (noise, signoff sim at commit cc62205),
   so the 16 uV row fails at ff_hot until SVMA1 is chopped. At ff_hot the
   continuous-time gain rises to 3.13 at 100 Hz from leakage at the summing
   nodes, which the clocked circuit resets every period, so the gain is
   read from 2 to 20 kHz. The gate-current rise below 1 kHz is printed
   (x1_gate_current_uv) and not counted. The model adds a seeded 1/f input
   of the flicker figure beside the white noise.

7.7 Settling from VCM on each range
   The model settled the step alone, with the low range's parameters. X1 is
   parked at VCM in P1, so each P2 drives it from VCM, and on the wide range
   the 8 pF load slews at about 0.011 V/ns at ss_cold. The excursion deck
   shows the wide range's 0.567 V excursion from zero settling to 0.1 % in
   90.85 ns at ss_cold and 91.84 ns at tt, against 80 ns (model bench by
   signoff sim at commits cc62205 and 06cd402). The model now settles the
   excursion with fits per range, and the wide-range settling row stands in
   the pending list. With EN at the third clock edge the bias had not
   settled and the first P2 ended 9 % short, so the deck keeps EN at 8.75
   periods. The first model runs with the flicker sequence stopped because
   the model's folder was made only after the sequence was written, and the
   replay of the agreement failed to compile because the flicker figure was
   passed to a testbench that has no such parameter. Both were mended.

7.8 Spectrum plot and the flicker sequence
   doc/plots.py reran the model for the spectrum with every entry of the
   model bench's parameter record, which since section 7.6 holds FLICKER_UV,
   and Icarus stopped because model_tb has no such parameter. The plot now
   leaves it out and passes the bench's flicker sequence file instead, as
   the model bench does.

8 Sign-off cost
===============

The runs of this section were made by ``signoff sim`` at tt unless another
corner is named, with the other workers' runs on the same 8 cores, so each
CPU figure is a loaded one. ngspice's own analysis time is given.

8.1 Joined segments ran faster than Magic's netlist
   Joining int1's parallel MOS segments had given a settle step 3 ns faster
   than Magic's netlist (section 3.6). Each joined device was compared with
   the schematic's, flattened through svma1, bootsw and tgate. All 256 match
   one for one in nets, length and total width, and differ only where the
   schematic gives a switch as one finger (ng = 1) that the drawing splits
   into several. A single device of 20 um in four segments against the same
   device with ng = 4 then gave the same drain current but 7 % less gate
   and 9 % less drain capacitance at tt. The kit divides the outer fringe
   capacitance cfrw by ng (2e-16 F/um for nmos and 1e-16 F/um for pmos
   divided by ng), while every ng = 1 segment of Magic's netlist carries it
   whole. The join (layout/join.py) therefore writes the fringe that the
   segments held beyond the joined device back as gate-drain and
   gate-source capacitors, cfrw times the finger width times (ng - 1) per
   side, which makes the joined device's gate and drain capacitance agree
   with the segments' within 0.1 % (tests/test_layout_join.py). The
   joined netlist gave the figures below against Magic's.

   ==================================  =============  =============  =============
   Figure, joined against Magic        tt             ss_cold        ff_hot
   ==================================  =============  =============  =============
   settle, t_settle_ns                 75.862, 75.864 73.630, 73.624 68.144, 68.144
   settle, step_error_pct              -0.536, -0.536 -0.460, -0.459 -0.755, -0.754
   int1_dc, offset_mv                  1.1727, 1.1756 1.1459, 1.1486 1.0714, 1.0726
   int1_dc, ratio_error_pct            -0.0399,       0.0287,        0.2519,
                                       -0.0409        0.0289         0.2518
   ==================================  =============  =============  =============

   Every difference is below a tenth of its row's margin (0.41 ns, 0.28 mV
   and 0.0047 % at the tightest, ff_hot ratio). The int1_dc figures are on
   the shortened deck of section 8.2. The joined netlist took 2.0 against
   2.9 CPU minutes for settle, 5.3 against 7.7 for int1_dc on the old deck,
   and 7.6 against 12.0 for a 50-period run of mod_low. The bitstream of
   that run was the same bit for bit over its 41 periods.

8.2 Shorter block benches
   int1_dc and int1_hold ran with 1 ns and 0.5 ns steps at the default
   truncation tolerance. On the whole-modulator settings (gear, reltol =
   1e-4, trtol = 50, KLU, 2 ns steps) int1_dc took 2.7 against 5.3 CPU
   minutes and moved the offset by under 0.005 mV and the ratio by
   0.0027 %, and int1_hold took 4.6 against 10.7 and moved the first step by
   0.02 % and the leak by 0.2 %. Both were changed. A reltol of 1e-3 in
   int1_dc took 1.7 minutes but moved the ratio by 0.116 %, and 3e-4 saved
   7 % for a 0.003 % move, so neither was taken. Taking EN at 4 periods
   instead of 9 saved nothing in int1_dc, because the reset periods cost
   little at 2 ns steps, and it made settle take 90.6 ns at ss_cold against
   73.6 ns, because the circuit had not finished starting up two periods
   after the clock began. Every bench keeps EN at 9 periods. Steps of at
   most 4 ns in the whole-modulator runs left the 50-period bitstream
   unchanged and took 7 % less CPU time, but in the CI run of commit
   5215cc4 mod_low stopped at tt with a time step too small at node vcm
   after 165 periods (32.2 us), where the bootstrap switches tie VCM to VSS
   at each end of P2 (section 5.12). The runs went back to 2 ns. The agreement
   bench runs 64 periods of the sine, 16 at 1.2 times full scale and 24 for
   the recovery, against 64, 64 and 48, and the planted circuit fault is
   judged by a model row of the typical corner alone.

8.3 First step counted from the offset level
   The first step after EN read about 2 % large on the extracted int1
   (section 6.8), because it was counted from X1 before SVMA1 first turns
   on, and at that turn-on X1 moves by the offset times (Cint1 + Cp)/Cint1,
   about 2.5 mV at tt, which no later step holds. int1_hold now turns the
   amplifier on first for one period with u = +1 against y = +1, which
   carries no charge, resets for two periods, and counts the first step of
   its run from the level that charge-free period left. Counted from X1
   before the first P2, the same runs read 1.92, 1.85 and 2.13 % at tt,
   ss_cold and ff_hot, and counted from that level 0.24, 0.18 and -0.09 %,
   against +/-1 %.
