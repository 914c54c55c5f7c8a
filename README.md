# Ganvar

Ganvar is a second-order, single-bit, switched-capacitor delta-sigma modulator for the telemetry channel of a
power-management chip, built on IHP SG13G2 with sg13_lv MOS and cap_cmim capacitors. It runs at 5.12 MHz with an
oversampling ratio of 128 (a 20 kHz signal band) from 1.08 to 1.32 V over -40 to 105 C. One channel serves two
differential input ranges: RANGE switches the first integrator's sampling array between one unit (+/-0.6 V, wide)
and four common-centroid units (+/-0.15 V, low), while the feedback DAC capacitor stays the same unit.

Every block is a hand-written SPICE subcircuit at transistor level. The current state is the first whole circuit,
simulated as a schematic with junction areas and estimated wire loads. Corners, mismatch, the drawn first integrator,
the real-number model and the decimator follow.

## 1 Block diagram

The loop is a low-distortion feedforward structure. Both integrators use a Type 2 class-AB switched variable-mirror
amplifier (SVMA), powered only in its own integration phase, and the idle amplifier's output is parked at VCM, which
moves its charge onward. A passive capacitor summer adds the input and both integrator outputs ahead of a StrongARM
comparator.

```
 INP,INN --+--> int1: array A..D (A = DAC unit), Cint1, svma1 --X1--> int2: Cs2, Cint2, svma2 --X2--+
           |          ^ VREFP, VREFN                              |                                  |
           +--> Cff0 (0.1 | 0.4 pF) --> summer QP,QN <-- Cff1 (crossed) --+        Cff2 (0.8 pF) <--+
                                             |
                                           quant --D--> clkgen --> DOUT, DAC selects
 CLK, EN, RANGE --> clkgen --> P1, P1E, P2, P2E, range-gated phases, STROBE, EN1, EN2, reset
 IBIAS --> bias --> VBN, VBP, VCMI
```

The loop coefficients are a1 = 0.5, a2 = 0.25, f1 = 2 and f2 = 8, so the noise transfer function is (1 - z^-1)^2
and the signal transfer function is 1. Each block is one file, listed below.

| Block | File | Content |
|---|---|---|
| int1 | spice/int1.spice | four 2 pF units per side, Cint1 = 4 pF, switches, parking, svma1 |
| svma1 | spice/svma1.spice | complementary long-channel pairs, variable mirrors, class-AB outputs, SC CMFB, gated tails |
| int2 | spice/int2.spice | Cs2 = 0.25 pF, Cint2 = 1 pF, switches, parking, svma2 |
| svma2 | spice/svma2.spice | svma1 scaled to its load |
| summer | spice/summer.spice | Cff0, Cff1, Cff2 and the reset of the comparator inputs |
| quant | spice/quant.spice | StrongARM latch and NAND set-reset latch |
| clkgen | spice/clkgen.spice | non-overlapping phases, EN and RANGE registers, DAC selects, drivers |
| bias | spice/bias.spice | mirrors of IBIAS, VCMI from pair replicas |
| tgate | spice/tgate.spice | transmission gate used by every network |
| ganvar | spice/ganvar.spice | top level with wire loads between blocks |

## 2 Ports

The top cell has the ports below. The benches drive every input through the source impedance given here, and put
2 pF of pad capacitance on VCM, VREFP and VREFN.

| Port | Kind | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| INP, INN | analog input | differential input around VCM, 100 ohm per side |
| VCM | analog input | VDD/2 through 50 ohm, output common mode and plate reset level |
| VREFP, VREFN | analog input | VCM +/- 0.3 V through 50 ohm each |
| IBIAS | analog input | 10 uA into the chip from a source on VDD |
| CLK | digital input | 5.12 MHz, 50 % duty, 0.5 ns edges, 50 ohm |
| EN | digital input | 1 runs, 0 holds every plate at its reset level |
| RANGE | digital input | 0 wide (+/-0.6 V), 1 low (+/-0.15 V) |
| DOUT | digital output | bitstream, 1 means +1, valid from the fall of P1E to the next |

EN and RANGE are registered on the rising edge of CLK. While EN is low both amplifiers are off, both summing nodes
and every plate sit at their reset levels and DOUT is low. The loop starts from zero state with the first P1 after
EN is taken.

## 3 Results

The table below lists every transistor row of the specification with its figure at each corner. Every figure
comes from the schematic (junction areas and estimated wire loads, no extraction) and names the bench that made it,
run with `signoff sim signoff/ganvar.toml BENCH --corner CORNER` on this revision. The mismatch rows come from 30
fixed-seed samples at tt. The bitstream error is the largest difference between DOUT and the ideal input after the
same sinc2 of length 64, over the 224 periods after the first 32, in percent of full scale (0.6 V or 0.15 V
differential peak).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Bitstream against input after sinc2, wide (% FS) | <= 2 | 0.147 | 0.186 | 0.167 | mod_wide |
| Bitstream against input after sinc2, low (% FS) | <= 2 | 0.140 | 0.977 | 0.140 | mod_low |
| Mean supply current, wide (uA) | <= 420 at tt | 220 | 203 | 275 | mod_wide |
| Mean supply current, low (uA) | <= 420 at tt | 230 | 211 | 287 | mod_low |
| First-integrator settling, low range (ns) | <= 80 | 62.1 | 53.8 | 53.0 | settle |
| Input-referred offset, low range, mean and 3 sigma (mV) | +/-4 | -0.73 to 2.91 | | | int1_dc, 30 samples |
| Low-to-wide ratio error, mean and 3 sigma (%) | +/-0.3 | -0.020 to 0.093 | | | int1_dc, 30 samples |
| Offset, nominal (mV) | | 1.13 | 0.63 | 1.57 | int1_dc |
| Ratio error, nominal (%) | | 0.043 | -2.86 | 0.090 | int1_dc |
| SVMA1 phase margin, differential, worst phase and range (deg) | >= 45 | 59.1 | 60.7 | 59.2 | stab1 |
| SVMA1 phase margin, common mode (deg) | >= 45 | 96.6 | 106.5 | 96.8 | stab1 |
| SVMA2 phase margin, differential (deg) | >= 45 | 65.1 | 68.7 | 65.5 | stab2 |
| SVMA2 phase margin, common mode (deg) | >= 45 | 92.8 | 96.1 | 93.8 | stab2 |

The low-range ratio error at ss_cold is outside the limit although the row, which the specification sets on mismatch
at tt, is met. The input transmission gates barely conduct near mid-rail at 1.08 V and -40 C, so the 8 pF low-range
array does not settle in P1 there. The case stands in signoff/pending.

The plan's block targets were checked with the design-review benches (`make review`), with the results below.

| Figure | Target | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| SVMA1 open-loop gain at +/-0.35 V per side (dB) | >= 46 | 39.5 | 39.3 | 39.3 | amp_gain |
| SVMA2 open-loop gain (dB) | >= 40 | 41.6 | 40.7 | 41.4 | amp_gain |
| SVMA1 transconductance (mS) | >= 2.5 at ss_cold | 2.46 | 2.99 | 2.22 | amp_gain |
| SVMA1 current while on (uA) | <= 400 | 350 | 341 | 413 | amp_gain |
| SVMA1 in-band noise, input-referred, estimate from .noise (uV) | 10.5 | 23.0 | 19.8 | 29.6 | amp_noise |
| VCMI (V) | | 0.558 | 0.474 | 0.647 | stab1 |
| Tail Vds - Vdsat, NMOS and PMOS pair of SVMA1 (mV) | >= 50 | 188, 155 | 62, 62 | 315, 249 | stab1 |
| Non-overlap gap, smallest and largest (ns) | 2 to 6 | 3.29, 3.41 | 3.88, 4.01 | 3.10, 3.20 | clkgen_phases |
| Comparator resolution of 1 mV (ns) | <= 3 at ss_cold | 0.60 | 1.23 | 0.39 | quant_resolve |
| Comparator kickback, differential (mV) | < 2 | 0.84 | 0.59 | 1.31 | quant_resolve |

The model, the agreement bench, the drawn first integrator and the decimator are not built yet, so the SNDR,
agreement, area and decimator rows have no figure. signoff/pending lists them.

## 4 Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, the IHP SG13G2
PDK under `$PDK_ROOT` and Python 3 with venv. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item stands in signoff/pending, which lists each unmet row with its figure and every
part not built yet.

Two commands do all the set-up on a fresh clone:

| Command | What it does |
|---|---|
| `make main` | runs the whole modulator at tt on the wide range and prints the bitstream error and supply current |
| `make test` | runs the tests of the project's own measurement code |

`make signoff` runs `signoff run` on every configuration in signoff/, as CI does, and `make review` runs the
design-review benches of benches/review.toml at all three corners. `.ci/run` installs what it needs, runs the tests
and the sign-off, and prints the pending list.

## 5 Parts not built yet

The real-number SystemVerilog model will take its integrator gain, leakage, settling, offset, kT/C and amplifier noise
from the block benches at each corner. The decimator will be a sinc3 filter by 128 with a 22-bit output at 40 kHz
that registers DOUT on the rising edge of CLK. Its output is two's complement and saturates at 2^21 - 1 and -2^21, so
a rail over range reads as positive full scale and never wraps. Its bench must hold constant-1 and constant-0 inputs
for at least 400 periods. The first integrator will then be drawn in KLayout and extracted.

## 6 Documents

doc/design_review.rst holds the findings against the plan with the run that covers each, and doc/design_notes.rst the
design failures met on the way, with cause and fix.
