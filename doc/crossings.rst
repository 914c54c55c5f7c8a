.. ==============================================================================
.. crossings.rst   Block benches at the corner crossings
.. ==============================================================================

=======================
Ganvar corner crossings
=======================

1 Crossings
===========

Besides the three sign-off corners, each block's shortest bench was run once at
the crossings that the operating range allows. The crossings are defined in
benches/crossings.toml, and each figure below comes from

``make crossings CROSS_BENCHES=BENCH``

which runs ``signoff sim benches/crossings.toml BENCH --corner CORNER`` and logs
to build/crossings. Resistors and capacitors follow the process corner except
where named, and benches/crossings.toml names them at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 8

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
   * - ss_hot_low
     - ss
     - 1.08
     - 105
   * - ff_hot_low
     - ff
     - 1.08
     - 105
   * - ff_cold_high
     - ff
     - 1.32
     - -40
   * - ss_cold_bcs
     - ss, passives bcs
     - 1.08
     - -40
   * - ff_hot_wcs
     - ff, passives wcs
     - 1.32
     - 105
   * - sf_typ
     - sf
     - 1.2
     - 27
   * - fs_typ
     - fs
     - 1.2
     - 27

2 Results
=========

Every figure below comes from ``make crossings`` at commit e1570d7, and the
summer_reset figures from the same target at commit 27bdc88. The settle,
settle_steps and summer_reset runs simulate the drawn and extracted int1
with every other block as a schematic, stab1 holds int1's P2 network with
SVMA1, and the other benches hold no int1. Figures are given in the order of
the crossings above.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Figure
     - Bench
     - ss_hot_low, ff_hot_low, ff_cold_high, ss_cold_bcs, ff_hot_wcs, sf_typ, fs_typ
   * - Low-range settling to 0.1 % (ns, at most 80)
     - settle
     - 71.5, 57.8, 59.1, 63.1, 59.7, 63.2, 61.4
   * - Settle step against the expected charge (%)
     - settle
     - -1.01, -1.29, -1.18, -0.97, -1.13, -1.05, -1.09
   * - Slowest of four steps up from zero in steady alternation (ns, at most 80)
     - settle_steps
     - 73.3, 59.2, 59.2, 63.1, 61.4, 63.6, 62.1
   * - Size of that step (V, 0.56 to 0.62)
     - settle_steps
     - 0.572, 0.572, 0.577, 0.575, 0.573, 0.572, 0.573
   * - QP - QN left after the summer reset, wide / low range (uV, at most 1000)
     - summer_reset
     - 47.8 / 9.3, 0.3 / 2.5, 0.2 / 0.4, 55.5 / 18.6, 0.2 / 1.8, 3.6 / 0.6, 0.5 / 1.6
   * - Cff0 plates left from VCM, wide / low-range part (uV, at most 1000)
     - summer_reset
     - 9.3 / 19.0, 1.6 / 4.2, 0.2 / 0.2, 50.6 / 16.6, 0.5 / 1.3, 0.2 / 1.0, 0.4 / 1.5
   * - SVMA1 differential / common-mode phase margin (deg)
     - stab1
     - 74.8 / 110, 70.7 / 118, 64.4 / 117, 70.1 / 103, 71.9 / 127, 70.8 / 109, 70.0 / 114
   * - SVMA1 NMOS output Vds - Vdsat at VCM - 0.35 V (mV)
     - stab1
     - 13.2, 8.6, 194, 77.6, 125, 108, 107
   * - SVMA1 tail Vds - Vdsat (mV)
     - stab1
     - 104, 191, 276, 56.2, 316, 188, 181
   * - SVMA2 differential / common-mode phase margin (deg)
     - stab2
     - 68.6 / 92.6, 66.5 / 93.6, 61.6 / 93.3, 66.6 / 96.0, 66.8 / 93.6, 64.8 / 92.5, 65.3 / 93.2
   * - SVMA1 A0 at +/-0.35 V per side (dB)
     - amp_gain
     - 42.1, 40.7, 50.3, 47.2, 47.7, 47.8, 47.9
   * - SVMA2 A0 at +/-0.35 V per side (dB)
     - amp_gain
     - 32.8, 33.3, 44.9, 40.7, 41.4, 41.5, 41.7
   * - SVMA1 current while on (uA)
     - amp_gain
     - 399, 442, 428, 391, 481, 403, 410
   * - Comparator resolution of 1 mV (ns)
     - quant_resolve
     - 1.00, 0.58, 0.37, 1.23, 0.39, 0.61, 0.58
   * - Comparator kickback (mV)
     - quant_resolve
     - 0.66, 0.98, 1.08, 0.71, 1.07, 0.94, 0.77
   * - Non-overlap gap, smallest (ns)
     - clkgen_phases
     - 4.97, 3.90, 2.26, 3.87, 3.05, 3.23, 3.29

Every row of the crossings configuration holds at every crossing, and every
phase margin, comparator figure and gap holds its target. SVMA2 misses the
plan's 40 dB of A0 at 105 C with a 1.08 V supply (32.8 and 33.3 dB), because
its uncascoded outputs leave saturation there, and stands in the pending list.
The bootstrap stress figures at the crossings are in section 3.

3 Bootstrap stress
==================

boot_stress drives 1.2 times full scale on the wide range and prints the
largest terminal voltage of any bootstrap device as a ratio to VDD, with int1
as a schematic. The figures below come from the same run as section 2.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Figure
     - Bench
     - ss_hot_low, ff_hot_low, ff_cold_high, ss_cold_bcs, ff_hot_wcs, sf_typ, fs_typ
   * - Largest bootstrap terminal voltage (VDD, at most 1)
     - boot_stress
     - 1.130, 1.104, 1.113, 1.153, 1.090, 1.116, 1.128

The row is missed at every crossing as at the sign-off corners, and stands in
the pending list.
