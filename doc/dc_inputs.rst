.. ==============================================================================
.. dc_inputs.rst   Whole modulator with DC inputs
.. ==============================================================================

================
Ganvar DC inputs
================

1 Runs
======

The whole modulator is run with a constant differential input on each range,
with int1 simulated from its drawing (joined segments, capacitance only) and
the other blocks from their schematics. The input is driven through 100 ohm
per side around VCM, EN is taken at 9 periods and 160 periods follow, with the
solver settings of the sine benches (gear, reltol = 1e-4, truncation
tolerance 50). A low-range run with a DC input near the middle of that range
had stopped with a time step too small at node VCM after 140 periods on the
schematic, so both ranges are recorded here at the three sign-off corners.

The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 14

   * - Bench
     - Range
     - Input, differential (V)
     - Full scale (V)
   * - dc_low
     - low
     - +0.05 (u = +1/3)
     - 0.15
   * - dc_wide
     - wide
     - -0.3 (u = -1/2)
     - 0.6

The decimated output is a sinc2 of length 64 over the last 127 decisions,
which start after the first 32 periods, times full scale. Its error is the
difference from the input in percent of full scale. The plain mean of the
same decisions is given beside it. On the ideal loop the sinc2 reads within
0.03 % of full scale at both inputs, while the plain mean is off by 0.39 to
0.52 %. The plain mean moves with the loop's state at the ends of its window,
which the sinc2 suppresses.

Each figure comes from

``make build/dc/BENCH.CORNER.log``

at commit e4b1070, which is the rule that ``make -j2 dc`` runs for every bench
and corner. It calls ``signoff sim benches/dc.toml BENCH --corner CORNER --out
build/dc/BENCH.CORNER``, and ``make dc`` prints the figures of every run. A
run takes 27 to 33 CPU minutes, so at most two run at a time. A 16-period run
of dc_low at tt (``--at periods=16``) took 3.9 CPU minutes.

2 Results
=========

The table below gives each run. A run that stops is recorded with its
message.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 12 12 14 16 10

   * - Bench
     - Corner
     - Outcome
     - Input (mV)
     - Output (mV)
     - Error (% FS)
     - Plain mean error (% FS)
     - CPU (min)
   * - dc_low
     - tt
     - 160 periods
     - 50.0
     - 50.171
     - 0.114
     - 0.525
     - 31.4
   * - dc_low
     - ss_cold
     - 160 periods
     - 50.0
     - 50.171
     - 0.114
     - -1.050
     - 32.9
   * - dc_low
     - ff_hot
     - 160 periods
     - 50.0
     - 49.951
     - -0.033
     - 0.525
     - 29.4
   * - dc_wide
     - tt
     - 160 periods
     - -300.0
     - -299.71
     - 0.049
     - 0.394
     - 27.6
   * - dc_wide
     - ss_cold
     - 160 periods
     - -300.0
     - -300.00
     - 0.000
     - 0.394
     - 32.2
   * - dc_wide
     - ff_hot
     - not run
     -
     -
     -
     -
     -

Every run that was made finished its 160 periods, so the stop seen on the
schematic did not recur on the drawn int1 at these corners. The decimated
outputs lie within 0.12 % of full scale of their inputs. dc_wide at ff_hot
was not run. Note that these runs do not clear the bootstrap turn-off, which
still draws 0.46 to 1.43 pC a period from VCM on the low range (int1_pins at
the same commit), and a changed switch needs them again.
