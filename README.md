# Ganvar

Ganvar is a second-order, single-bit, switched-capacitor delta-sigma modulator for the telemetry channel of a
power-management chip, built on IHP SG13G2 with sg13_lv MOS and cap_cmim capacitors. It runs at 5.12 MHz with an
oversampling ratio of 128 (a 20 kHz signal band) from 1.08 to 1.32 V over -40 to 105 C. One channel serves two
differential input ranges: RANGE switches the first integrator's sampling array between one unit (+/-0.6 V, wide)
and four common-centroid units (+/-0.15 V, low), while the feedback DAC capacitor stays the same unit.

Every block is a hand-written SPICE subcircuit at transistor level. The first integrator is also drawn in KLayout from
the kit's device cells, and passes DRC and LVS. The modulator benches simulate its extraction, with the parallel MOS
segments of Magic's netlist joined, and the other blocks on their schematics (section 3.4). A real-number SystemVerilog model of the loop takes its parameters from block
benches at each corner and gives the resolution rows, and a sinc3 decimator by 128 in SystemVerilog turns the bitstream
into 22-bit words at 40 kHz. doc/datasheet.rst is the datasheet, with every row at every corner.

## 1 Block diagram

The loop is a low-distortion feedforward structure. Both integrators use a Type 2 class-AB switched variable-mirror
amplifier (SVMA), powered only in its own integration phase, and the idle amplifier's output is parked at VCM, which
moves its charge onward. In SVMA1 a copy of each side's variable-mirror current is folded into an NMOS mirror that
drives the opposite output's pull-down, so both output devices swing class-AB. A passive capacitor summer adds the
input and both integrator outputs ahead of a StrongARM comparator. The input switches of the array, the VCM returns of
units B to D and the VREFP DAC switches are bootstrapped, because a transmission gate near mid-rail barely conducts at
1.08 V and -40 C. On the wide range an 8 pF load per side is switched onto X1, which lowers the sampled noise of SVMA1.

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
| int1 | spice/int1.spice | four 4 pF units per side (each two 2 pF halves), Cint1 = 8 pF, switches, wide-range load, parking, svma1 |
| svma1 | spice/svma1.spice | NMOS pair, PMOS variable mirrors, folded NMOS pull-down, SC CMFB, gated tail |
| bootsw | spice/bootsw.spice | bootstrapped NMOS switch with its boot capacitor and turn-on sequence |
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

EN and RANGE are registered on the rising edge of CLK. While EN is low the clock generator parks in the non-overlap
gap with every phase, DAC select and STROBE low, so every boot capacitor charges. Both amplifiers are then off, both
summing nodes, both integrator outputs and every plate are held at their reset levels, and DOUT is low. The loop
starts from zero state with a full P1 after EN is taken.

## 3 Results

### 3.1 Specification rows

The table below gives every transistor row of the specification at each corner. The figures come from `signoff run
signoff/ganvar.toml` in the CI run of commit 2b5bcaa on a clean clone. int1 is simulated from its extraction
(capacitance only) in every bench that holds it, and the other blocks from their schematics with junction areas and
estimated wire loads, which signoff reports as "met on the schematic". The mismatch rows come from 30 fixed-seed
samples at tt. The bitstream error is the largest difference between DOUT and the ideal input after the same sinc2 of
length 64, over the 224 periods after the first 32, in percent of full scale (0.6 V or 0.15 V differential peak).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Bitstream against input after sinc2, wide (% FS) | <= 2 | 0.119 | 0.168 | 0.120 | mod_wide |
| Bitstream against input after sinc2, low (% FS) | <= 2 | 0.173 | 0.271 | 0.095 | mod_low |
| Mean supply current, wide (uA) | <= 420 at tt | 280 | 254 | 350 | mod_wide |
| Mean supply current, low (uA) | <= 420 at tt | 300 | 270 | 372 | mod_low |
| First-integrator settling, low range (ns) | <= 80 | 75.9 | 73.6 | 68.1 | settle |
| Input-referred offset, low range, mean -/+ 3 sigma (mV) | +/-4 (stretch +/-2) | 0.04 to 2.29 | | | int1_dc, 30 samples |
| Low-to-wide ratio error, mean -/+ 3 sigma (%) | +/-0.3 | -0.130 to 0.069 | | | int1_dc, 30 samples |
| SVMA1 phase margin, differential, worst phase and range (deg) | >= 45 | 66.8 | 70.9 | 65.0 | stab1 |
| SVMA1 phase margin, common mode (deg) | >= 45 | 107.0 | 101.0 | 114.2 | stab1 |
| SVMA2 phase margin, differential (deg) | >= 45 | 65.1 | 68.7 | 65.5 | stab2 |
| SVMA2 phase margin, common mode (deg) | >= 45 | 92.8 | 96.1 | 93.8 | stab2 |

The offset misses its stretch row, which gates nothing. The extraction raised it from 0.46 mV nominal on the schematic
to 1.17 mV, through couplings of the channel's tracks (doc/design_notes.rst, section 6.6). The supply current is
17 to 34 uA above the schematic's, from the wiring capacitance of the drawn clock lines. stab1, stab2 and the noise
bench hold copies of int1's P2 network with its estimated wire loads, so their figures are on the schematic.

### 3.2 Rows of the project

The project holds the plan's budgets with rows of its own in signoff/ganvar.toml, given below from the same run. The
noise figure is an estimate from .noise (ngspice has no periodic noise analysis): the P2 network with SVMA1 and its
switches plus the P1 sampling network, input-referred and in band, on the wide range.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| In-band thermal noise, wide range, estimate (uV rms) | <= 16 | 11.82 | 9.68 | 15.98 | noise |
| Slew drive, smallest peak over rest current of SVMA1's output devices | >= 3 | 3.13 | 3.15 | 3.03 | slew1 |
| Slew drive, smallest peak current (uA) | >= 55 at ss_cold | 78.1 | 71.3 | 91.7 | slew1 |
| Offset, low range, nominal (mV) | +/-4 | 1.17 | 1.15 | 1.07 | int1_dc |
| Ratio error, nominal (%) | +/-0.3 | -0.042 | 0.028 | 0.253 | int1_dc |
| First step after EN against the later ones (%) | +/-1 | 1.91 | 1.74 | 2.14 | int1_hold |
| Settle step against the expected charge (%) | +/-2 | -0.54 | -0.46 | -0.75 | settle |
| Largest bootstrap terminal voltage, 1.2 times full scale (VDD) | <= 1 | 1.150 | 1.170 | 1.134 | boot_stress |

Two rows are missed and stand in signoff/pending. The bootstrap stress exceeds VDD for about 0.1 ns at the switch
edges. The first step after EN reads about 2 % large on the extracted int1 (0.18 to 0.32 % on the schematic), while the
later steps agree within 0.02 %, so no sample is lost. It is counted from X1 just before the first P2, which moves by
2.5 mV as SVMA1 turns on (doc/design_notes.rst, section 6.8).

### 3.3 Model, agreement and decimator

The model rows come from the real-number model (model/ganvar_model.sv), whose parameters the model bench measures at
the same corner with block benches that simulate the extracted int1 (doc/datasheet.rst, section 9). The model figures
come from the model bench in the CI run of commit 1aa4b3b on a clean clone. So do the agreement figures, from the agree bench,
after the model took the leak out of int1_dc's steps (doc/design_notes.rst, section 7.5). The decimator and flow figures come from `signoff sim` at commit
c11900d.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Peak SNDR, wide range, model (dB) | >= 80 (stretch 86) | 85.0 | 84.3 | 83.5 | model |
| Peak SNDR, low range, model (dB) | >= 70 | 82.7 | 83.1 | 80.6 | model |
| Ideal loop over the same sweep, model (dB) | | 86.6 | 86.6 | 86.6 | model |
| X1 of the model against the transistors (% FS rms) | <= 3 | 0.817 | 1.914 | 1.243 | agree |
| Periods to recover from 1.2 times full scale, transistors and model | | 12, 8 | 12, 8 | 12, 8 | agree |
| Decimator bench failures | 0 | 0 | | | decimator |
| Worst setup and hold slack, slow and fast library corners (ns) | >= 0 | 87.97, 0.168 | | | flow |
| Routing and antenna violations | 0 | 0 | | | flow |

The planted circuit fault (Cint2 drawn with the cell of Cs2, so a2 = 1) drops the model's wide-range peak to
64.1 dB at tt (signoff sim on a patched copy of commit 44d7c23), and the planted logic fault (the positive saturation bound without its minus one) gives 22 failures
in the decimator bench.

### 3.4 Drawn first integrator

int1 is drawn by layout/int1.py and judged by `signoff run signoff/int1.toml`. DRC, LVS, the area, the settling
of int1 alone and the fault below come from that command on this drawing, in the CI run of commit 2b5bcaa, and the offset and
ratio figures from `signoff run signoff/ganvar.toml` in the same run. The settle bench of
int1 alone (benches/int1_settle.sp) drives its phases from sources at the clock generator's tt edges, its bias lines
from the bias block's reference devices fed by ideal currents, and loads X1 with 0.48 pF per side for Cs2, Cff1 and
the core's wire. The array's sixteen 2 pF halves sit in a 4 x 4 common-centroid
array inside a ring of narrow dummy strips, with Cint1, the wide-range load and the boot capacitors in columns beside
it, and the devices in two rows below with one track channel. The top plates and summing node of each side run in
channel groups of their own between VSS shield tracks, and each array column has VSS verticals between its top-plate
and bottom-plate verticals, so no top plate couples more than 1.6 fF to another unit's bottom plate.

| Item | Figure | Limit |
|---|---|---|
| DRC, kit's KLayout deck | no error | no error |
| LVS against the schematics less their wire loads | match | match |
| Extraction | capacitance only | |
| Area (um2) | 128,877 | below 100,000 (target) |
| Ratio error, nominal, tt, ss_cold, ff_hot (%) | -0.042, 0.028, 0.253 | +/-0.3 |
| Ratio error, mean -/+ 3 sigma, tt, 30 samples (%) | -0.130 to 0.069 | +/-0.3 |
| Offset, low range, nominal, tt, ss_cold, ff_hot (mV) | 1.17, 1.15, 1.07 | +/-4 |
| Offset, low range, mean -/+ 3 sigma, tt, 30 samples (mV) | 0.04 to 2.29 | +/-4 (stretch +/-2) |
| Low-range settling, int1 alone, tt, ss_cold, ff_hot (ns) | 75.8, 73.9, 68.2 | <= 80 |
| Settle step of int1 alone against the expected charge (%) | -0.64, -0.55, -0.81 | +/-2 |
| Planted layout fault (half of unit A drawn as unit B) | caught by LVS | caught |

![int1 layout](doc/int1_layout.png)

The ratio error was -1.1 to -1.4 % at tt before the shields, from top-plate tracks coupled to the bottom plates of other
units (doc/design_notes.rst, section 6.4). The shields raised the settling at tt, which was about 68 ns. The other
tracks of the channel, packed anew around the shield groups, raised the offset, which now misses its stretch row, and
the ratio error at ff_hot (section 6.6).

### 3.5 Block targets

The design-review benches of benches/review.toml give the block targets of the plan below, each run with `signoff sim
benches/review.toml BENCH --corner CORNER` at commit a3c5326. The EN1 gating added to the clock generator since then
moves the gaps of clkgen_phases by at most 3 ps (doc/design_notes.rst, section 5.11). doc/crossings.rst gives the same benches at the corner
crossings.

| Figure | Target | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| SVMA1 open-loop gain at +/-0.35 V per side (dB) | >= 40 | 48.9 | 48.1 | 48.8 | amp_gain |
| SVMA2 open-loop gain at +/-0.35 V per side (dB) | >= 40 | 41.6 | 40.7 | 41.4 | amp_gain |
| SVMA1 transconductance (mS) | >= 2.5 at ss_cold | 4.70 | 5.62 | 4.28 | amp_gain |
| SVMA1 current while on (uA) | <= 500 | 411 | 398 | 484 | amp_gain |
| VCMI (V) | | 0.558 | 0.474 | 0.647 | amp_gain |
| SVMA1 tail Vds - Vdsat (mV) | >= 50 | 197 | 69.3 | 327 | stab1 |
| SVMA1 NMOS output Vds - Vdsat at VCM - 0.35 V (mV) | | 98.1 | 69.9 | 112 | stab1 |
| Non-overlap gap, smallest and largest (ns) | 2 to 6 | 3.26, 3.37 | 3.86, 3.98 | 3.05, 3.15 | clkgen_phases |

## 4 Run schedule

Each bench runs at tt, ss_cold and ff_hot unless named otherwise. The CPU minutes of the whole-modulator runs are
ngspice's own figure (cpu_min), and the others are the wall time of each run, all from the CI run of commit 2b5bcaa on
8 cores.

| Bench | Runs | Minutes each |
|---|---|---|
| mod_wide, mod_low | 3 each | 39.7 to 41.8 CPU |
| agree (block benches, then 176 periods on transistors) | 3 | about 13 plus 26.0 to 27.3 CPU |
| model (block benches, then 48 sweeps of 65,536 periods in Icarus) | 3 | about 14 |
| int1_dc | 30 samples at tt, then 3 | 3.7 to 4.9 |
| boot_stress | 3 | 7.4 to 8.2 |
| int1_hold | 3 | about 7 |
| settle | 3 | 1.3 to 1.6 |
| noise, slew1, stab1, stab2 | 3 each | under 1 |
| flow (OpenROAD, 2 cores) | 1 | about 3 |
| decimator (Icarus) | 1 | under 1 |
| cint2_from_cs2 fault (model) | 3 | about 14 |
| range_gate_p2 fault (make layout, then int1_dc) | 3 | about 5 |
| sinc3_saturation_wrap fault (decimator) | 1 | under 1 |
| signoff/int1.toml (DRC, LVS, extraction, settle, fault), beside signoff/ganvar.toml | 3 settle runs | about 1.5 |

The six whole-modulator runs set the CI time. Gear at a truncation tolerance of 50 halved their CPU time on the
schematic with the same bitstream (doc/design_notes.rst, section 3.6), but the extracted int1 holds 556 MOS segments
against 213 devices in its schematic, so each run takes about 40 CPU minutes against about 14 aimed at. The case stands
in signoff/pending.

## 5 Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, KLayout, Magic,
Netgen, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT` and
Python 3 with venv. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists each unmet row with its
figure and every part not built yet.

Two commands do all the set-up on a fresh clone:

| Command | What it does |
|---|---|
| `make main` | builds the layout and its extraction, then runs 112 periods of the whole modulator at tt on the wide range and prints its progress, the bitstream error and the supply current |
| `make test` | runs the tests of the project's own measurement code |

The other targets are listed below.

| Command | What it does |
|---|---|
| `make layout` | draws int1 into build/gds/int1.gds, writes the LVS netlists to build/lvs, and Magic's extraction with its parallel segments joined to build/joined |
| `make signoff` | runs `signoff run` on every configuration in signoff/ side by side, as CI does |
| `make review` | runs the design-review benches of benches/review.toml at the three corners |
| `make crossings` | runs each block's shortest bench at the corner crossings (doc/crossings.rst) |
| `make model` | runs the model bench (block benches, then the SNDR sweeps) at CORNER, tt by default |
| `make agree` | runs the agreement bench (transistors against the model) at CORNER |
| `make dc` | runs the whole modulator with DC inputs on both ranges at tt, ss_cold and ff_hot for 160 periods (doc/dc_inputs.rst) |
| `make decimator` | runs the decimator's Icarus testbench |
| `make flow` | runs the decimator through the kit's OpenROAD flow into build/flow |

`.ci/run` installs what it needs, runs the tests and the sign-off, prints the pending list and its own run time.
`python3 layout/int1_png.py` redraws doc/int1_layout.png from build/gds/int1.gds.

## 6 Open items

signoff/pending lists every row that is not met, with its figure and reason, and CI prints it. doc/datasheet.rst,
section 11, holds the same list.

## 7 Documents

doc/datasheet.rst is the datasheet. doc/design_review.rst holds the findings against the plan with the run that covers each, doc/design_notes.rst the
design failures met on the way with cause and fix, doc/crossings.rst the block benches at the corner crossings, and
doc/dc_inputs.rst the whole modulator with DC inputs (make dc).
doc/int1_layout.png shows the drawn first integrator.
