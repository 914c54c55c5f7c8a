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
and the signal transfer function is 1.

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

The top cell has the ports below. The benches drive every input through the source impedance given here.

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

RESULTS_TABLE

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

## 5 Documents

doc/design_review.rst holds the findings against the plan with the run that covers each, and doc/design_notes.rst the
design failures met on the way, with cause and fix.
