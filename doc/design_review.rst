.. ==============================================================================
.. design_review.rst   Findings against the plan and their coverage
.. ==============================================================================

==========================
Ganvar plan review results
==========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it and
had only the specification and the plan. Each finding below was shown with a
concrete failing case. The plan carries every fix. The last column names the
bench or run that covers the finding and its state in the current design.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - DR1
     - serious
     - Wide-range peak SNDR falls to 79.5 to 80.1 dB at ff_hot with 20 uV of
       thermal noise and integrator leaks from 40 dB and 30 dB amplifiers.
     - Unit A is also the DAC capacitor (one kT/C charge, noise gain 1.3).
       A0 of at least 46 dB (SVMA1) and 40 dB (SVMA2) at 0.35 V per side.
       Cu grows to 2.5 pF if the model shows less than 1.5 dB of margin.
     - amp_gain (A0 at the swing edges) and amp_noise (.noise estimate of
       SVMA1 in its P2 network) are run at every corner, see section 2. The
       model bench is not built yet and stands in the pending list.
   * - DR2
     - serious
     - The 86 dB stretch row lies above the ideal SQNR of a second-order
       single-bit loop at OSR 128.
     - The stretch row stays printed and unmet. Only a third-order loop can
       reach it.
     - The model bench prints the ideal loop's peak (sqnr_ideal_db) beside
       its own figures, see section 6.
   * - DR3
     - serious
     - At ss_cold a PMOS pair of L = 1 um leaves no tail headroom below a
       0.54 V common mode, and a coupling-capacitor level shift would store x1.
     - Each pair is checked on its own with 50 mV of tail margin, long
       channels in weak inversion, summing nodes reset to VCMI from a replica.
     - stab1 and stab2 print each tail's Vds - Vdsat at every corner.
   * - DR4
     - serious
     - Two series P2 switches of 5 ns each make low-range settling 118 to
       133 ns at ss_cold.
     - Gm of at least 2.5 mS, R_on C under 0.5 ns for each P2 switch and 1 ns
       for each P1 switch, NMOS-heavy mid-rail switches, shared DAC unit.
     - settle at every corner, ss_cold included.
   * - DR5
     - serious
     - A 1 kOhm source leaves a 0.2 to 1 % residual on the 8.4 pF low-range
       array and puts the ratio error past 0.3 %.
     - Inputs are driven through 100 Ohm per side and P1 switches meet
       R_on C under 1 ns.
     - int1_dc drives both ranges through 100 Ohm at every corner. The
       low-range HD3 run at -1 dBFS is not built yet (pending).
   * - DR6
     - serious
     - Comparing two free-running loops turns one flipped decision into a
       full-scale x1 error.
     - The model replays the transistor bitstream with its noise off and
       compares x1 at each end of P2.
     - agree at every corner, and a test that replays a recorded run with
       the first-integrator gain off by 10 %, see section 6.
   * - DR7
     - minor
     - With a2 = 0.5, x2 leaves the 0.35 V linear range near -3 dBFS.
     - a2 = 0.25 and f2 = 8.
     - mod_wide and mod_low print the peak x1 and x2, and so does the model
       bench, see section 6.
   * - DR8
     - minor
     - Charge dumped by an amplifier as it turns off reaches the summing node
       while its own switches still conduct.
     - EN1 and EN2 fall about 1 ns after P2 and P1.
     - int1_dc prints the step per period at +FS, 0 and -FS on both ranges.
   * - DR9
     - minor
     - An unclipped model never recovers from an overload.
     - The model clips x1 and x2 at their measured swing.
     - The model clips at the swing that amp_gain measures, and agree drives
       1.2 times full scale, see section 6.
   * - DR10
     - minor
     - A 256-period run may take 15 to 30 CPU minutes and push CI past
       30 minutes.
     - A 16-period run at ss_cold is timed first, runs save only DOUT and the
       integrator outputs, and faults aim at short benches.
     - CPU times are recorded in section 3.
   * - DR11
     - minor
     - The input pairs add 0.5 to 0.8 pF per side at the summing node.
     - Noise and settling budgets use Cvg = 1.3 Cu (wide) and 4.3 Cu (low).
     - stab1 and noise use the real network with the real pairs.

2 Findings of the second review
===============================

A second reading of the plan and the specification gave two more cases. Both
held for the plan and are entered below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - DR12
     - serious
     - With DOUT constant at 1 (an input 1.2 times full scale), a sinc3 by 128
       reaches +2^21 after 382 periods, which wraps a signed 22-bit word to
       -2^21, so an over-range rail reads as negative full scale.
     - The decimator output is two's complement and saturates at 2^21 - 1 and
       -2^21.
     - The decimator bench holds constant-1 and constant-0 inputs of 1024
       periods each, see section 6.
   * - DR13
     - serious
     - A VCMI taken from an NMOS replica alone falls to about 0.25 V at
       ff_hot. The summing node then floats near 0 V in P1 with x1 = 0.27 V,
       the off NMOS switches leak exponentially with x1, and the nonlinear
       leak brings the SNDR near 68 dB while every transistor row still passes.
     - VCMI comes from an NMOS and a PMOS pair replica and sits 60 % of the way
       from the NMOS limit to the PMOS limit.
     - stab1 prints vcmi_v at every corner. int1_hold measures the charge lost
       by Cint1 per period at x1 = +0.9, 0 and -0.9 of full scale. The curve
       goes into the model when the model is built.

3 Runs of the first circuit
===========================

The runs below cover the findings that the first circuit can show. Every
figure comes from the schematic with junction areas and estimated wire loads,
run with signoff sim on the bench named.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - ID
     - Run
     - Result
   * - DR1
     - amp_gain and amp_noise at tt, ss_cold and ff_hot
     - A0 of SVMA1 is 39.5, 39.3 and 39.3 dB at +/-0.35 V per side, and of
       SVMA2 41.6, 40.7 and 41.4 dB. The in-band input-referred noise of SVMA1
       in its P2 network, an estimate from .noise, is 23.0, 19.8 and 29.6 uV.
       Both miss the plan's figures (46 dB, 10.5 uV) and stand in the pending
       list. Their effect on SNDR is for the model to show.
   * - DR3
     - stab1 and stab2 at ss_cold
     - Vds - Vdsat of the NMOS and PMOS tails is 62 and 62 mV for SVMA1 and
       62 and 61 mV for SVMA2, above the 50 mV margin.
   * - DR4
     - settle at tt, ss_cold and ff_hot
     - 62.1, 53.8 and 53.0 ns against 80 ns. The mid-rail gate that returns
       units B to D to VCM in P2 set the settling at ss_cold (76.3 ns at
       30/30 um, 53.8 ns at 80/60 um, both with the doubled P2 summing-node
       gates).
   * - DR5
     - int1_dc at tt, ss_cold and ff_hot, nominal, through 100 Ohm per side
     - Ratio error 0.043, -2.86 and 0.090 %. At ss_cold the low-range input
       gates barely conduct near mid-rail, so the array does not settle in P1.
       This is open and stands in the pending list. The HD3 run at -1 dBFS is
       not built yet.
   * - DR8
     - int1_dc, step per period at +FS, 0 and -FS against the matching DAC level
     - Low range at tt: 4.86, 2.20 and 4.65 mV, at ss_cold -4.46, 1.21 and
       12.56 mV, at ff_hot 6.45, 3.01 and 5.98 mV, of a 584 to 595 mV DAC
       step. Wide range at tt: 1.46, 0.59 and 1.51 mV.
   * - DR10
     - CPU time of mod_wide over 16 periods at ss_cold, and of every 256-period
       run
     - 83 s for the 16-period run at ss_cold (25 periods with the supply ramp),
       which scales to about 15 minutes for 266 periods. The six 256-period
       runs took 902 to 969 CPU seconds each, run side by side on 8 cores
       with other work. The plan's 10 minutes is exceeded by half, because the
       settings that avoid the time-step stops of the design notes (section
       3.2) cost about 40 %.
   * - DR13
     - int1_hold at tt, ss_cold and ff_hot, wide range
     - The drift per period is proportional to x1 and of opposite sign, as a
       finite-gain leak is: -2.2, +0.1 and +2.0 mV per period at tt with x1 at
       +0.53, 0 and -0.53 V, and -2.4, +0.2 and +2.6 mV at ff_hot, where VCMI
       is 0.647 V. No growth faster than linear was seen. The first period
       after a reset delivered only part of its step on this bench (the rest
       arrived one period later), which is not yet explained and is listed as
       pending.

4 Findings against the revised plan
===================================

The first circuit showed the noise, drive and switch faults DR14 to DR20, and
the plan was revised to mend them. The revised plan was then read again by a
reviewer who had no part in it, with the specification, the revised plan and
the first circuit's netlists, benches and results, by hand calculation. That
reading gave DR21 to DR27. Every fix below is carried by the revised plan, and
the last column names the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR14
     - serious
     - The P2 network alone gives 23.0, 19.8 and 29.6 uV in band at tt,
       ss_cold and ff_hot (amp_noise, Cu = 2 pF), about 31 uV at ff_hot with
       the P1 sampling network, which leaves 78.7 dB peak SNDR in a loop run
       with leaky integrators. The load devices of SVMA1 carry about three
       times the channel noise power of its input pair.
     - Cu = 4 pF with Cint1 = 8 pF, and an in-band estimate of at most 16 uV
       at every corner (about 81.8 dB peak).
     - noise (P2 network with SVMA1 plus P1 sampling, .noise estimate) at
       every corner with the project's row noise_estimate_wide (16 uV).
   * - DR15
     - serious
     - SVMA1 is class-AB on its pull-up side only. The PMOS pair runs at 4 uA
       against 125 uA, so the pull-down is the fixed 41 uA CMFB sink and the
       tail grew to 250 uA for slewing.
     - Both output devices are driven class-AB, the pull-down through an NMOS
       mirror folded from the NMOS pair's variable mirror.
     - settle prints the peak source and sink current of each output device
       against its quiescent current, with the project's rows on the smallest
       ratio (at least 3) and the smallest peak at ss_cold (at least 55 uA).
   * - DR16
     - serious
     - At 1.08 V and -40 C the mid-rail input and VCM-return gates nearly turn
       off, so the nominal low-to-wide ratio error is -2.86 % at ss_cold
       while the locked 30-sample row at tt passes.
     - Bootstrapped input switches for units A and B to D and bootstrapped VCM
       returns, each holding Vgs at VDD.
     - int1_dc nominal offset and ratio as the project's rows at every corner.
   * - DR17
     - minor
     - On int1_hold the first P2 after a reset delivers 42 to 70 % of its step
       and the rest one period later.
     - Cause found and mended, so every P2 after EN delivers its whole step.
     - int1_hold at every corner with the project's row on the first step
       against the later ones (1 %).
   * - DR18
     - minor
     - SVMA1 gives 39.3 to 39.5 dB against the 46 dB of the first plan. A loop
       run with both integrators at 40 dB loses under 1 dB of peak SQNR.
     - A0 of at least 40 dB for both amplifiers, judged by the model.
     - amp_gain at every corner; the model's rows once it is built.
   * - DR19
     - minor
     - stab1 and stab2 copy tail and sense-capacitor sizes, and settle took
       0.1 % of the step from the reset level.
     - A test compares the copies with the amplifier netlists, and settling is
       judged against 0.1 % of the final value.
     - The project's tests (bench copies, settle with a step that starts away
       from zero).
   * - DR20
     - minor
     - A 256-period run takes 15 to 16 CPU minutes before int1 is extracted.
     - Runs are timed and kept short.
     - cpu_min printed by mod_wide and mod_low, and the time printed by CI.
   * - DR21
     - serious
     - Cu = 4 pF alone gives about 22.5 uV at ff_hot with P1 sampling
       (80.4 dB). Quieter load devices need 0.25 to 0.41 V of Vdsat, which
       the 0.35 V swing does not leave, and a fixed 4 pF load on X1 pushes
       low-range settling to about 90 ns at ss_cold.
     - Load devices sized for the swing, and a cap_cmim load of 4 to 6 pF per
       side switched onto X1 on the wide range only, parked with X1 in P1.
     - noise at every corner; settle on the low range at ss_cold.
   * - DR22
     - serious
     - Reset parks the clock generator in P1, so the bootstrapped input
       switches stay on and their capacitors never charge, and on the wide
       range the VCM returns stay on for good. The first sample after EN is
       lost and settle would time half a step.
     - In reset every phase, DAC select and STROBE is low, the first period
       after EN starts with a full P1, and the VCM returns follow P2 on the
       wide range.
     - settle checks its step against the expected charge within 2 %
       (step_error_pct); int1_hold checks the first step.
   * - DR23
     - serious
     - At ff_hot with 1.2 times full scale an input reaches 1.02 V and a
       boosted gate 2.34 V, and the usual discharge path leaves about 1.4 V
       across its upper device.
     - Every bootstrap device holds gate-source, gate-drain and drain-source
       within VDD up to that overload, with a split discharge path.
     - boot_stress at every corner, with the project's row on the largest of
       those voltages against VDD.
   * - DR24
     - serious
     - A PMOS pair carrying the pull-down current needs at least 14 times the
       first circuit's 4 uA and about 69 mV more Vsg at ss_cold, where only
       24 mV lie above the 50 mV tail rule.
     - The pull-down is folded from the NMOS pair's variable mirror.
     - stab1 prints the tail margins and Vds - Vdsat of the NMOS output device
       at VCM - 0.35 V.
   * - DR25
     - minor
     - Six 256-period runs, the model, three agreement runs, the extracted
       int1, the flow and four faults put CI past 30 minutes at 20 CPU minutes
       a run.
     - About 14 CPU minutes a 256-period run with int1 extracted, a 64-period
       agreement run, and a schedule of every bench in the README.
     - cpu_min of each long run; the run time printed by CI.
   * - DR26
     - minor
     - The first settling allocation adds up to 86 to 89 ns.
     - The allocation follows the measured split: 3 ns to start, about 33 ns
       of linear settling from 5 %, 44 ns of slewing at 55 uA or more.
     - settle at ss_cold and the slew rows.
   * - DR27
     - minor
     - With its dummy ring, SVMA1, six bootstrap circuits and routing, int1
       comes to about 0.09 mm^2, not 0.08 mm^2.
     - Narrow dummy strips and a target below 0.1 mm².
     - int1.area_um2 from the drawn int1.

5 Runs of the mended circuit
============================

The runs below cover the findings DR14 to DR27 on the mended circuit. Figures
are given as tt, ss_cold and ff_hot and come from the sign-off run of the CI
run of this revision unless a make target is named. README section 3 gives
every row.

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - ID
     - Run
     - Result
   * - DR14, DR21
     - noise
     - 11.8, 9.7 and 15.98 uV in band, estimate from .noise, against 16 uV.
       The wide-range load is 8 pF per side, above the 4 to 6 pF planned,
       because the short mirrors that settling needs add noise.
   * - DR15, DR24, DR26
     - slew1, stab1
     - Smallest ratio of peak to rest current 3.13, 3.15 and 3.03, smallest
       peak 71.3 uA at ss_cold. NMOS output Vds - Vdsat at VCM - 0.35 V is
       69.9 mV at ss_cold. The slew probes moved from settle to slew1, which
       holds svma1 outside int1, because an extracted int1 renumbers its
       devices.
   * - DR16, DR22, DR23
     - int1_dc, settle, boot_stress
     - Nominal ratio error 0.013, 0.002 and 0.028 %, offset 0.46, 0.43 and
       0.48 mV. Settle step within 0.37 % of the expected charge. The
       bootstrap stress row is missed (1.077, 1.213 and 1.051 VDD) and
       stands in the pending list.
   * - DR17
     - int1_hold
     - First step within 0.18, 0.03 and 0.32 % of the later ones.
   * - DR18
     - amp_gain (make review)
     - A0 of 48.9, 48.1 and 48.8 dB for SVMA1 and 41.6, 40.7 and 41.4 dB for
       SVMA2. At 105 C with 1.08 V, SVMA2 falls to 32.8 dB (make crossings),
       which stands in the pending list.
   * - DR19
     - pytest
     - tests/test_bench_copies.py compares the replicas in stab1, stab2,
       noise and slew1 with the netlists, and the settle tests include a
       step that starts away from zero.
   * - DR20, DR25
     - mod_wide, mod_low
     - See README section 4. The runs exceed the 14 CPU minutes aimed at and
       stand in the pending list.
   * - DR27
     - signoff/int1.toml
     - int1.area_um2 is 126,400 um2, above the target, and stands in the
       pending list.

6 Runs of the model and decimator
=================================

The runs below cover the findings that belong to the model, the agreement
and the decimator. Figures are given as tt, ss_cold and ff_hot and come from
the runs named in README section 3.3 (the model and agree benches in the CI run of commit 1aa4b3b, and signoff sim at commit c11900d) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - ID
     - Run
     - Result
   * - DR1, DR2
     - model
     - Peak SNDR on the wide range 85.0, 84.3 and 83.5 dB, against 80 dB, and
       86.6 dB for the ideal loop over the same sweep. The 86 dB
       stretch row lies at the ideal loop's ceiling and is missed.
   * - DR6
     - agree, pytest
     - X1 of the model replaying the transistors' DOUT differs by 0.817, 1.914 and 1.243 %
       of full scale rms over the periods before the overload, against 3 %.
       tests/test_model.py replays a recorded ss_cold run: the measured
       error is below 1 % with the nominal gain and above 3 % with a1 off by
       10 %.
   * - DR7
     - model
     - Largest X2 over the sweep 0.604, 0.637 and 0.593 V differential on the wide range
       (X1 0.538, 0.532 and 0.530 V), inside the amplifiers' measured swing.
   * - DR9
     - agree
     - After 64 periods at 1.2 times full scale every decision keeps +1 for
       12 periods on the transistors and 8 periods
       in the free-running model, whose clip at the measured swing releases
       the integrators sooner than the circuit's saturation does (design
       notes, section 7.3).
   * - DR12
     - decimator
     - failures = 0. A constant 1 reads 2^21 - 1 and a constant 0 reads
       -2^21 over 1024 periods each. The planted fault that lets +2^21 wrap
       gives 22 failures.
   * - DR13
     - int1_hold
     - The loss per period follows X1 linearly with a fit residual of
       0.028, 0.020 and 0.039 mV over +/-0.53 V, and the model takes leak1_per_period
       (0.69, 0.64 and 0.75 % per period).
   * - DR25
     - CI
     - CI took 86 (CI run of commit 2b5bcaa, before the model and agreement benches) minutes on 8 cores against the 30 aimed at. The
       whole-modulator runs take about 40 CPU minutes each with int1
       extracted (pending list, mod_run_time), and each agree run about
       26.0 to 27.3 CPU minutes of transistor simulation for 176 periods.

7 Findings of the review of the drawn first integrator
======================================================

The drawn int1, the model, the agreement and the decimator were read and run
again at a later review, with .noise of the noise bench's P2 network broken
down by device and two whole-modulator runs on the schematic outside the
benches (a DC input with a RANGE change, and the same DC input on the low
range with the VCM current saved). The revised sections of the plan were then
read once more by one reviewer with the specification, the circuit and its
stored results. Each finding below was shown with a failing case. The last
column gives the bench or run that covers it and its state, with figures as
tt, ss_cold and ff_hot from the CI run named in README section 3 unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - DR28
     - serious
     - The noise figure and the model counted folded white noise only.
       Flicker lies in band as it is and refers to the input with a gain of
       one: 9.5, 7.8 and 13.4 uV from 100 Hz to 20 kHz, so the in-band total
       is about 15.2, 12.4 and 20.9 uV and the 16 uV budget fails at ff_hot.
     - noise and noise_low print the white part, the in-band flicker and
       their total, and the model draws a seeded 1/f sequence of the flicker
       figure beside the white noise. Chopping SVMA1 removes the flicker.
     - noise (white, flicker, total), model (sndr_wide_db, sndr_low_db,
       noise_uv). The 16 uV row misses at ff_hot and stands in the pending
       list until SVMA1 is chopped.
   * - DR29
     - serious
     - At each turn-off the bootstrap switch grounds the boot capacitor's
       bottom plate while the gate still holds the plate link on, so the
       driven pin is tied to VSS: 0.37 pC from VCM a period at a 1.1 mA
       peak, and the bottom plates of units B to D pulled down 138 mV. A
       low-range run with a 50 mV DC input stopped at node VCM after 140
       periods.
     - The link opens first on a control of its own, then the bottom plate
       is grounded, then the gate discharges. The top plates of units B to
       D open before their VCM returns. A bench prints each pin's charge and
       peak current per period.
     - int1_pins with the row vcm_charge_to_vss (at most 0.3 pC a period),
       which the present switch fails (0.785, 0.459 and 1.433 pC, commit
       e4b1070). A first mend halved the VCM charge but broke int1_dc at
       ss_cold and was not taken, and opening the top plates with P2E made
       settling 93.2 ns (design notes, sections 5.12 and 5.13). make dc ran
       160 periods of a 50 mV low-range input at every corner without a stop
       (doc/dc_inputs.rst). Open, in the pending list.
   * - DR30
     - serious
     - The sign-off took 743 single-thread minutes and CI 116 minutes on 8
       cores, so one more bench or a 2-core machine stops every landing.
     - A budget of 240 CPU minutes, summed over every bench, corner, sample
       and fault, with the levers of the plan.
     - README section 4 gives every bench's minutes and their sum from the
       CI run that it names. The sum stays above 240 and stands in the
       pending list (mod_run_time) with three recorded attempts (design
       notes, section 8).
   * - DR31
     - minor
     - The model took the low range's settling parameters for both ranges,
       while the wide range carries the 8 pF load and a feedback factor of
       about 0.63.
     - Each range takes its settling from runs on that range.
     - The model prints its parameters per range from the excursion deck
       and settle.
   * - DR32
     - minor
     - The first step after EN was counted from X1 before SVMA1 first turns
       on, and that turn-on moves X1 by about 2.5 mV, which no later step
       holds. The row read 1.7 to 2.1 %.
     - The first step is counted from the level of a charge-free period run
       in the same bench.
     - int1_hold: 0.24, 0.18 and -0.09 % against +/-1 % (signoff sim at
       commit dbed13b), and the row has left the pending list.
   * - DR33
     - minor
     - Low-range settling on the extracted int1 is 75.9 ns at tt against
       80 ns, so a switch added in SVMA1's loop or wiring spends the margin.
     - Added switches keep R_on C within 0.3 ns at ss_cold, and every change
       that touches int1 reports settle at every corner.
     - settle and signoff/int1.toml at every corner. No switch was added in
       this revision.
   * - DR36
     - serious
     - Joining the segments removes at most the 1.75 times of the
       extraction, so a 256-period run stays near 20 CPU minutes, and six of
       them with 30 samples, the model, the agreement and the model fault
       reach 240 CPU minutes before any addition.
     - int1_dc shortened, a 64-period agreement, the model fault at one
       corner, long records as make targets, and a CPU figure for each
       addition.
     - README section 4. The six runs alone take about 60 % of the budget
       and the sum is pending (mod_run_time).
   * - DR37
     - serious
     - X1 is parked at VCM in P1, so on the wide range every P2 recharges
       about 8.8 pF per side from VCM to x1, 2.4 pC at 0.9 of full scale
       with no step, while the model settled the step alone.
     - The model settles the excursion from VCM with fits per range at zero
       and about 0.9 of full scale, and the wide range gets a settling row
       at ss_cold.
     - excursion deck in the model bench and the row settling_wide, which
       misses (90.85 ns against 80 ns at ss_cold, commit cc62205) and stands
       in the pending list.
   * - DR38
     - serious
     - Discharging the boot gate first also discharges the top plate through
       XMT while XMI still ties the bottom plate to the pin, about 0.7 pC per
       VCM return, and cutting XMT first lets XMC pull the top plate to VDD
       with XMI on.
     - XMI opens first on its own control, then the bottom plate is
       grounded, then the gate discharges, and the bottom plate never floats.
     - int1_pins and boot_stress. Open with DR29.
   * - DR39
     - serious
     - At ss_cold the 2 um summer reset gates left 46 of 96 mV at the
       comparator after P2E, a memory the model lacked.
     - 16 um reset gates, Cff0 returns tripled.
     - summer_reset, 1 mV rows at every corner, met (CI run of commit
       aece08a).
   * - DR40
     - serious
     - Low-range steps at ss, 1.08 V, 105 C, capacitors wcs, settled in
       80.2 to 81.4 ns; the crossing had typical passives.
     - Crossings name their passives. SVMA1 pair 480/1.5 um, fold mirror
       1.5 um.
     - settle_steps row, met (make crossings at commit e1570d7).
