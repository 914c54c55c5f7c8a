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
where named.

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

The summer has no bench of its own and is covered only by the whole-modulator
runs at the three sign-off corners. The settle runs simulate the drawn and
extracted int1 with every other block as a schematic, and the boot_stress runs
int1's schematic. The other benches hold no int1. Every run was made before the
channel of the drawing got its VSS shields and before benches/review.toml took the
drawn int1 for every bench that holds it, and none was repeated since. Figures
are given in the order of the crossings above.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Figure
     - Bench
     - ss_hot_low, ff_hot_low, ff_cold_high, ss_cold_bcs, ff_hot_wcs, sf_typ, fs_typ
   * - Low-range settling to 0.1 % (ns, at most 80)
     - settle
     - 76.3, 66.8, 67.9, 65.8, 64.3, 66.9, 73.5
   * - Settle step against the expected charge (%)
     - settle
     - -0.08, -0.12, -0.17, 0.35, -0.33, -0.09, -0.14
   * - SVMA1 differential / common-mode phase margin (deg)
     - stab1
     - 70.7 / 106, 68.7 / 111, 62.9 / 109, 67.3 / 101, 68.3 / 114, 67.4 / 106, 66.4 / 108
   * - SVMA1 NMOS output Vds - Vdsat at VCM - 0.35 V (mV)
     - stab1
     - 1.2, -3.4, 186, 69.9, 112, 98.4, 97.9
   * - SVMA1 tail Vds - Vdsat (mV)
     - stab1
     - 120, 203, 288, 71.0, 328, 202, 193
   * - SVMA2 differential / common-mode phase margin (deg)
     - stab2
     - 67.9 / 92.6, 67.2 / 93.6, 62.3 / 93.2, 66.6 / 96.0, 66.8 / 93.6, 64.8 / 92.5, 65.3 / 93.2
   * - SVMA1 A0 at +/-0.35 V per side (dB)
     - amp_gain
     - 42.1, 40.9, 51.3, 48.1, 48.8, 48.8, 48.9
   * - SVMA2 A0 at +/-0.35 V per side (dB)
     - amp_gain
     - 32.8, 33.3, 44.9, 40.7, 41.4, 41.5, 41.6
   * - SVMA1 current while on (uA)
     - amp_gain
     - 404, 446, 432, 398, 484, 408, 414
   * - Comparator resolution of 1 mV (ns)
     - quant_resolve
     - 0.99, 0.59, 0.37, 1.23, 0.39, 0.61, 0.58
   * - Comparator kickback (mV)
     - quant_resolve
     - 0.73, 0.89, 0.96, 0.71, 1.07, 0.94, 0.77
   * - Non-overlap gap, smallest (ns)
     - clkgen_phases
     - 4.96, 3.90, 2.25, 3.86, 3.05, 3.23, 3.29

Every phase margin, settling time, comparator figure and gap holds its limit
or target at every crossing. Two figures miss the plan's targets at 105 C with
a 1.08 V supply: the NMOS output of SVMA1 leaves saturation at VCM - 0.35 V,
which leaves its A0 at 40.9 to 42.1 dB, and SVMA2 falls to 32.8 and 33.3 dB,
because its uncascoded outputs leave saturation there. Both stand in the
pending list. The bootstrap stress figures at the crossings are in section 3.

3 Bootstrap stress
==================

boot_stress drives 1.2 times full scale on the wide range and prints the
largest terminal voltage of any bootstrap device as a ratio to VDD. The
figures below are for the current cell with its gate capacitors, with int1
as a schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Figure
     - Bench
     - ss_hot_low, ff_hot_low, ff_cold_high, ss_cold_bcs, ff_hot_wcs, sf_typ, fs_typ
   * - Largest bootstrap terminal voltage (VDD, at most 1)
     - boot_stress
     - 1.071, 1.052, 1.082, 1.213, 1.053, 1.107, 1.066

The row is missed at every crossing as at the sign-off corners, and stands in
the pending list.
