.. ==============================================================================
.. datasheet.rst   Ganvar modulator and decimator datasheet
.. ==============================================================================

=================================================
Ganvar second-order delta-sigma modulator, SG13G2
=================================================

1 Description
=============

Ganvar is a second-order, single-bit, switched-capacitor delta-sigma modulator
for the telemetry channel of a power-management chip. It converts a
differential input in a 20 kHz band with a clock of 5.12 MHz and an
oversampling ratio of 128, from a 1.2 V supply (1.08 to 1.32 V) over -40 to
105 C, on IHP SG13G2 with sg13_lv MOS devices and cap_cmim capacitors. The
RANGE pin selects a full scale of +/-0.6 V (wide, for supply rails) or
+/-0.15 V (low, for a current-sense amplifier) inside the first integrator,
which samples on one 4 pF unit or on four units while the same unit serves as
the feedback DAC capacitor. A sinc3 decimator by 128 turns the bitstream into
22-bit words at 40 kHz.

The loop is a low-distortion feedforward structure with a1 = 0.5, a2 = 0.25,
f1 = 2 and f2 = 8, so the noise transfer function is (1 - z^-1)^2 and the
signal transfer function is 1. Both integrators use a Type 2 class-AB switched
variable-mirror amplifier without cascodes, which is powered only in its own
integration phase and parks its output at VCM while off. A passive capacitor
summer adds the input and both integrator outputs ahead of a StrongARM
comparator. The input switches of the array, the VCM returns of units B to D
and the VREFP DAC switches are bootstrapped. On the wide range an 8 pF load
per side is switched onto X1, which lowers the sampled noise of the first
amplifier.

The block diagram is shown below.

::

   INP,INN --+--> int1: array A..D (A = DAC unit), Cint1, svma1 --X1--> int2: Cs2, Cint2, svma2 --X2--+
             |          ^ VREFP, VREFN                              |                                  |
             +--> Cff0 (0.1 | 0.4 pF) --> summer QP,QN <-- Cff1 (crossed) --+       Cff2 (0.8 pF) <---+
                                               |
                                             quant --D--> clkgen --> DOUT --> ganvar_sinc3 --> DATA, VALID
   CLK, EN, RANGE --> clkgen --> P1, P1E, P2, P2E, range-gated phases, STROBE, EN1, EN2, reset
   IBIAS --> bias --> VBN, VBP, VCMI

Every analog block is a hand-written SPICE subcircuit under spice/. The first
integrator with its array is drawn in KLayout from the kit's device cells
(layout/int1.py) and simulated from its capacitance-only extraction in every
bench that holds it. The decimator is synthesisable SystemVerilog
(logic/ganvar_sinc3.sv) and the loop model is real-number SystemVerilog
(model/ganvar_model.sv).

2 Ports
=======

The modulator's top cell ganvar has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Kind
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - INP, INN
     - analog input
     - differential input around VCM, from a source of at most 100 ohm per side
   * - VCM
     - analog input
     - VDD/2 through 50 ohm, output common mode and plate reset level
   * - VREFP, VREFN
     - analog input
     - VCM +/- 0.3 V through 50 ohm each
   * - IBIAS
     - analog input
     - 10 uA into the chip from a source on VDD
   * - CLK
     - digital input
     - 5.12 MHz, 50 % duty, 0.5 ns edges
   * - EN
     - digital input
     - 1 runs, 0 holds every plate at its reset level
   * - RANGE
     - digital input
     - 0 wide (+/-0.6 V), 1 low (+/-0.15 V)
   * - DOUT
     - digital output
     - bitstream, 1 means +1

The decimator ganvar_sinc3 has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Kind
     - Description
   * - clk
     - input
     - the modulator's CLK
   * - rst_n
     - input
     - asynchronous reset, active low, released on a rising edge of clk
   * - dout
     - input
     - the modulator's DOUT, registered on the rising edge of clk
   * - data[21:0]
     - output
     - two's complement, 2^21 - 1 for a constant 1 and -2^21 for a constant 0
   * - valid
     - output
     - high for one clock after each new word

3 Operating conditions
======================

The design is specified and simulated over the conditions below. The three
sign-off corners combine them as tt (typical, 1.2 V, 27 C), ss_cold (slow
MOS, resistors and capacitors at their worst, 1.08 V, -40 C) and ff_hot (fast,
best case, 1.32 V, 105 C).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - -40
     - 27
     - 105
   * - Clock frequency (MHz)
     -
     - 5.12
     -
   * - Differential input, wide range (V)
     - -0.6
     -
     - 0.6
   * - Differential input, low range (V)
     - -0.15
     -
     - 0.15
   * - Input source impedance per side (ohm)
     -
     -
     - 100
   * - IBIAS (uA)
     -
     - 10
     -

4 Performance
=============

The table below gives every row of the specification and of the project at
each corner, with its limit and the simulation it comes from. The model rows
come from the real-number model, whose parameters are measured at the same
corner by block benches that simulate the extracted first integrator
(section 9). Transistor rows simulate the whole circuit with int1 extracted
and the other blocks from their schematics with junction areas and estimated
wire loads. ngspice has no periodic noise analysis, so every noise figure is
an estimate from .noise.

The model, agreement and decimator rows are given below from the CI run of
commit aece08a. The model takes the summer as its capacitors, with each
reset complete, which summer_reset shows at every corner (section 9).

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Peak SNDR, wide range (dB)
     - >= 80 (stretch 86)
     - 84.4
     - 85.4
     - 83.0
     - model
   * - Peak SNDR, low range (dB)
     - >= 70
     - 79.5
     - 80.3
     - 77.4
     - model
   * - Ideal loop over the same sweep (dB)
     -
     - 86.6
     - 86.6
     - 86.6
     - model, ideal parameters
   * - In-band noise with flicker, wide range (uV rms)
     - stretch, no limit
     - 14.22
     - 11.75
     - 19.46
     - .noise estimate, through the model bench
   * - X1 of the model against the transistors (% FS rms)
     - <= 3
     - 1.035
     - 2.095
     - 1.623
     - agree, int1 extracted
   * - Periods to recover from 1.2 times full scale, transistors and model
     -
     - 14, 12
     - 14, 11
     - 14, 12
     - agree
   * - Decimator testbench and reset test (failures)
     - 0
     - 0
     -
     -
     - Icarus
   * - Worst setup slack, slow and fast library corners (ns)
     - >= 0
     - 87.97
     -
     -
     - OpenROAD
   * - Worst hold slack, slow and fast library corners (ns)
     - >= 0
     - 0.168
     -
     -
     - OpenROAD
   * - Routing and antenna violations
     - 0
     - 0
     -
     -
     - OpenROAD

The table below holds every row of both sign-off configurations from the
same run, as doc/table.py writes it from the run's figures.

.. include:: performance.rst

5 Timing
========

One modulator period is 195.3 ns. The input is sampled at the fall of P1E
near the end of the clock-high half, the comparator decides at the end of P1,
and DOUT holds that decision from a few nanoseconds after the fall of P1E to
the next one, so it is stable around the next rising edge of CLK, where the
decimator registers it. The decision on the sample taken in period n is
therefore the bit registered at the rising edge that starts period n + 1.

The decimator's timing is given below, with edges counted from the first
rising edge of clk after rst_n is released (edge 1).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Event
     - Timing
   * - data written
     - at edges 128 k, held between them
   * - window of the word written at edge t
     - the bits registered at edges t - 385 to t - 4 (382 samples)
   * - valid
     - high for one clock after each edge 128 k with k >= 4
   * - first valid word
     - written at edge 512, 100 us after the release of reset
   * - during reset
     - data reads 0 and valid 0
   * - word rate
     - 40 kHz

The release of rst_n must come from a register on the rising edge of clk,
which the flow constrains as such.

6 Decimator
===========

The decimator is a Hogenauer sinc3 filter by 128. Three integrators run at the
modulator rate and three combs at the word rate, all at 23 bits in modular
arithmetic, which holds the gain of 128^3 = 2^21 on an input of +/-1 with one
bit to spare. The combs' result is saturated to 22 bits, so a constant 1 reads
2^21 - 1 and an input above full scale never wraps to a negative word. The
decimator's own testbench (logic/tb_ganvar_sinc3.sv) compares every valid
word with a direct convolution of the model's bitstream, holds constant-1 and
constant-0 inputs for 1024 periods each, and fails on any unknown value of
data or valid from the first assertion of reset, a second reset in mid-run
included. The stock OpenROAD flow of the kit (flow/run.sh) synthesises,
places and routes it at its slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
library corners with a 5 % derate.

7 Supply current
================

The mean supply current of the modulator, with bias, clock generator and
drivers, is given below from the whole-modulator benches of the CI run of
commit aece08a. The limit of 420 uA holds at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Mean supply current (uA)
     - tt
     - ss_cold
     - ff_hot
   * - Wide range, -6 dBFS at 20 kHz
     - 279
     - 252
     - 348
   * - Low range, -6 dBFS at 20 kHz
     - 298
     - 268
     - 371

8 Area
======

The drawn first integrator, with its array, Cint1, the wide-range load, the
bootstrap switches and SVMA1, measures 123,039 um2 as its bounding box
(519.9 um by 236.7 um, CI run of commit aece08a), against a target below
100,000 um2. The other analog
blocks are not drawn. The routed decimator holds 1,665 cells (171 registers)
in 24,625 um2 of cell area on a 102,160 um2 die at 31 % utilization, from
the flow bench run by signoff sim at commit c11900d.

9 Model
=======

The real-number model runs the loop equations one period per rising clock
edge, with X1 and X2 in volts:

::

   u      = (vin + n + nf) / FS                              input, with noise n and flicker nf
   X2     = clip((1 - e2) X2 + a2 X1, S2)                    int2, in P1
   v      = u + (f1 X1 + f2 X2) / 0.6 V                      summer
   y      = sign(v - (Vos - H y_last / 2) / k)               comparator
   dX1    = D (g u - y) + o - e1 X1                          charge of P2
   X1     = clip(settle(X1 + dX1), S1)                       int1, in P2

X1 is parked at VCM through P1, so every P2 drives it from VCM to its new
value. settle() leaves the part of that excursion which a slew rate SR and a
time constant tau do not complete in the window T that P2 leaves once X1
starts to move, with SR, tau and T fitted per range.
The summer weighs X1 and X2 against Cff0 times the full scale, which is
0.06 pC/V on both ranges, so one unit of the loop state is 0.6 V. The model
takes each reset of the summer as complete. summer_reset shows this at every
corner with the loop opened at DSEL, where at most 1 mV of QP - QN and of
each pair of Cff0 plates may remain after a reset that starts from up to
0.13 V at the comparator (section 4). Each
parameter is measured at the model's corner by the block bench below, and
the model bench (model/bench.py) runs those benches itself before every sweep.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Parameter
     - Meaning
     - Source
   * - D, g, o
     - DAC step, input charge over DAC charge, step with no input, per range
     - int1_dc, extracted int1
   * - e1
     - X1 lost per period per volt of X1
     - int1_hold, extracted int1, X1 held at about +0.53, 0 and -0.53 V
   * - SR, tau, T
     - slew rate and time constant of X1, window left in P2, per range, the
       slowest of the fits
     - excursion deck (both ranges, from zero and from about 0.9 of full
       scale with a small step) and settle (low range, from zero), extracted
       int1
   * - e2
     - leak of int2, a2 / A0
     - amp_gain, A0 of SVMA2 at +/-0.35 V per side
   * - S1, S2
     - largest |X1| and |X2| at which the amplifier still has 20 dB of gain
     - amp_gain
   * - Vos, H
     - comparator offset and hysteresis at QP - QN
     - quant_resolve
   * - n, nf
     - white input noise whose in-band power equals the folded white
       estimate, and a 1/f sequence whose power from 100 Hz to 20 kHz equals
       the in-band flicker estimate, each seeded
     - noise (wide) and noise_low (low), .noise estimates
   * - a2, f1, f2, k
     - int2 gain, summer weights, comparator gain of v (0.042 V)
     - capacitor values of int2 and the summer

The model bench sweeps the amplitude from -12 to -1 dBFS at 3.98 kHz and
16.02 kHz on both ranges, each over 65,536 periods after 1024 periods of
lead, and takes the in-band SNDR from a Hann-windowed FFT. The same sweep of
the ideal loop gives the ceiling of a second-order single-bit loop at OSR 128
(sqnr_ideal_db), against which the 86 dB stretch row is read.

The agreement bench (model/agree.py) runs the whole modulator on transistors
for 64 periods of a -6 dBFS sine on the wide range, then 16 periods at 1.2
times full scale and 24 periods of the sine again (benches/agree.sp). The
model, with its noise off, replays the transistors' DOUT into its DAC on the
same input, and X1 is compared just before the end of each P2. The row takes
the rms difference over the periods before the overload in percent of 0.6 V.
The overload shows the model's clipping against the circuit's, and the model
also runs free on the same input to compare the recovery.

10 Curves
=========

The curves below are drawn by doc/plots.py from the run folders of the CI run of commit aece08a: the SNDR sweeps and
the spectrum from the model bench, and the settling step from signoff/int1.toml. layout/int1_png.py draws the layout
from build/gds/int1.gds of the same commit.

.. image:: sndr_amplitude.png

.. image:: spectrum_wide.png

.. image:: int1_settle.png

.. image:: int1_layout.png

11 Unmet rows and parts not built
=================================

The list below is signoff/pending, each item with its reason. SIGNOFF PASS
cannot be reached while it holds a row.

.. include:: pending.rst
