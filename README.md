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
signoff/ganvar.toml` in the CI run of commit aece08a on a clean clone. int1 is simulated from its extraction
(capacitance only) in every bench that holds it, and the other blocks from their schematics with junction areas and
estimated wire loads, which signoff reports as "met on the schematic". The mismatch rows come from 30 fixed-seed
samples at tt. The bitstream error is the largest difference between DOUT and the ideal input after the same sinc2 of
length 64, over the 224 periods after the first 32, in percent of full scale (0.6 V or 0.15 V differential peak).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Bitstream against input after sinc2, wide (% FS) | <= 2 | 0.108 | 0.119 | 0.140 | mod_wide |
| Bitstream against input after sinc2, low (% FS) | <= 2 | 0.194 | 0.189 | 0.139 | mod_low |
| Mean supply current, wide (uA) | <= 420 at tt | 279 | 252 | 348 | mod_wide |
| Mean supply current, low (uA) | <= 420 at tt | 298 | 268 | 371 | mod_low |
| First-integrator settling, low range (ns) | <= 80 | 62.5 | 70.1 | 52.3 | settle |
| Input-referred offset, low range, mean -/+ 3 sigma (mV) | +/-4 (stretch +/-2) | -0.12 to 2.62 | | | int1_dc, 30 samples |
| Low-to-wide ratio error, mean -/+ 3 sigma (%) | +/-0.3 | -0.114 to 0.027 | | | int1_dc, 30 samples |
| SVMA1 phase margin, differential, worst phase and range (deg) | >= 45 | 70.4 | 72.8 | 68.6 | stab1 |
| SVMA1 phase margin, common mode (deg) | >= 45 | 111.2 | 102.5 | 127.5 | stab1 |
| SVMA2 phase margin, differential (deg) | >= 45 | 65.1 | 68.7 | 65.5 | stab2 |
| SVMA2 phase margin, common mode (deg) | >= 45 | 92.8 | 96.1 | 93.8 | stab2 |

The offset misses its stretch row, which gates nothing. The extraction raises it through couplings of the channel's
tracks (doc/design_notes.rst, section 6.6). The supply current includes the wiring capacitance of the drawn clock lines.
stab1, stab2 and the noise bench hold copies of int1's P2 network with its estimated wire loads, so their figures are
on the schematic. The settling row is also held at the corner crossings with steady alternating steps
(doc/crossings.rst), where the slowest step takes 73.3 ns at ss, 1.08 V, 105 C (make crossings at commit e1570d7).

### 3.2 Rows of the project

The project holds the plan's budgets with rows of its own in signoff/ganvar.toml, and the summer's in
benches/summer.toml, which both the sign-off and the crossings configurations include. They are given below from the
same run. The
noise figure is an estimate from .noise (ngspice has no periodic noise analysis): the P2 network with SVMA1 and its
switches plus the P1 sampling network, input-referred and in band, on the wide range, with the flicker from 100 Hz to
20 kHz counted. The summer rows come from summer_reset, which opens the loop at DSEL and drives the comparator input to
about 0.13 V on the wide range and 0.09 to 0.10 V on the low range before a reset, and give what is left after the reset of QP and QN by SR and after the return of the
Cff0 bottom plates to VCM, differential and the largest over six periods.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| In-band noise, wide range, estimate (uV rms) | <= 16 | 14.22 | 11.75 | 19.46 | noise |
| Slew drive, smallest peak over rest current of SVMA1's output devices | >= 3 | 3.12 | 3.11 | 3.05 | slew1 |
| Slew drive, smallest peak current (uA) | >= 55 at ss_cold | | 70.5 | | slew1 |
| Offset, low range, nominal (mV) | +/-4 | 1.30 | 1.23 | 1.25 | int1_dc |
| Ratio error, nominal (%) | +/-0.3 | -0.053 | 0.008 | 0.216 | int1_dc |
| First step after EN against the later ones (%) | +/-1 | 0.55 | 0.48 | 0.45 | int1_hold |
| Settle step against the expected charge (%) | +/-2 | -1.07 | -0.79 | -1.38 | settle |
| QP - QN left after the summer reset, wide / low range (mV) | <= 1 | 0.002 / 0.001 | 0.158 / 0.038 | 0.0001 / 0.001 | summer_reset |
| Cff0 plates left from VCM, wide / low-range part (mV) | <= 1 | 0.0002 / 0.002 | 0.271 / 0.022 | 0.0003 / 0.001 | summer_reset |
| Largest bootstrap terminal voltage, 1.2 times full scale (VDD) | <= 1 | 1.123 | 1.151 | 1.092 | boot_stress |
| Net VCM charge a period beyond the array's need, low range (pC) | +/-0.3 | 0.766 | 0.472 | 1.413 | int1_pins |
| Wide-range settling from VCM at the largest excursion (ns) | <= 80 at ss_cold | | 91.66 | | model |

Four rows are missed and stand in signoff/pending with their reasons. The noise estimate misses at ff_hot, where the
in-band flicker adds 12.0 uV to 15.3 uV of folded white noise. The bootstrap stress exceeds VDD
for about 0.1 ns at the switch edges (doc/design_notes.rst, section 5.10). The VCM pin carries extra charge to VSS through the boot capacitors' plate links
as the bootstrap switches turn off. The wide range's largest excursion from VCM slews on the 8 pF load and settles late
at ss_cold. The list also holds the area target of int1, the run time of the whole-modulator runs and the gain of SVMA2
at 105 C with a 1.08 V supply.

### 3.3 Model, agreement and decimator

The model rows come from the real-number model (model/ganvar_model.sv), whose parameters the model bench measures at
the same corner with block benches that simulate the extracted int1 (doc/datasheet.rst, section 9). The model takes
the summer as its capacitors, with each reset complete, which the summer rows of section 3.2 show at every corner. The
model, agreement, decimator and flow figures come from the same CI run of commit aece08a.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Peak SNDR, wide range, model (dB) | >= 80 (stretch 86) | 84.4 | 85.4 | 83.0 | model |
| Peak SNDR, low range, model (dB) | >= 70 | 79.5 | 80.3 | 77.4 | model |
| Ideal loop over the same sweep, model (dB) | | 86.6 | 86.6 | 86.6 | model |
| X1 of the model against the transistors (% FS rms) | <= 3 | 1.035 | 2.095 | 1.623 | agree |
| Periods to recover from 1.2 times full scale, transistors and model | | 14, 12 | 14, 11 | 14, 12 | agree |
| Decimator bench failures | 0 | 0 | | | decimator |
| Worst setup and hold slack, slow and fast library corners (ns) | >= 0 | 87.97, 0.168 | | | flow |
| Routing and antenna violations | 0 | 0 | | | flow |

The planted circuit fault (Cint2 drawn with the cell of Cs2, so a2 = 1) drops the model's wide-range peak to 63.5 dB at
tt, and the planted logic fault (the positive saturation bound without its minus one) gives 22 failures in the
decimator bench, both in the same run.

### 3.4 Drawn first integrator

int1 is drawn by layout/int1.py and judged by `signoff run signoff/int1.toml`. DRC, LVS, the area, the settling
of int1 alone and the fault below come from that command on this drawing, in the CI run of commit aece08a, and the offset and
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
| Area (um2) | 123,039 | below 100,000 (target) |
| Ratio error, nominal, tt, ss_cold, ff_hot (%) | -0.053, 0.008, 0.216 | +/-0.3 |
| Ratio error, mean -/+ 3 sigma, tt, 30 samples (%) | -0.114 to 0.027 | +/-0.3 |
| Offset, low range, nominal, tt, ss_cold, ff_hot (mV) | 1.30, 1.23, 1.25 | +/-4 |
| Offset, low range, mean -/+ 3 sigma, tt, 30 samples (mV) | -0.12 to 2.62 | +/-4 (stretch +/-2) |
| Low-range settling, int1 alone, tt, ss_cold, ff_hot (ns) | 62.2, 69.9, 52.7 | <= 80 |
| Settle step of int1 alone against the expected charge (%) | -1.03, -0.73, -1.29 | +/-2 |
| Planted layout fault (half of unit A drawn as unit B) | caught by LVS | caught |

![int1 layout](doc/int1_layout.png)

The shield tracks of the channel keep the ratio error within its row, and the tracks packed around them raise the
offset, which misses its stretch row (doc/design_notes.rst, sections 6.4 and 6.6).

### 3.5 Block targets

The design-review benches of benches/review.toml give the block targets of the plan below, each run with `signoff sim
benches/review.toml BENCH --corner CORNER` at commit aece08a, and the two margins from `signoff sim
signoff/ganvar.toml stab1` with the same circuits. doc/crossings.rst gives the same benches at the corner crossings.

| Figure | Target | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| SVMA1 open-loop gain at +/-0.35 V per side (dB) | >= 40 | 47.8 | 47.2 | 47.7 | amp_gain |
| SVMA2 open-loop gain at +/-0.35 V per side (dB) | >= 40 | 41.6 | 40.7 | 41.4 | amp_gain |
| SVMA1 transconductance (mS) | >= 2.5 at ss_cold | 4.57 | 5.43 | 4.18 | amp_gain |
| SVMA1 current while on (uA) | <= 500 | 406 | 391 | 481 | amp_gain |
| VCMI (V) | | 0.558 | 0.474 | 0.647 | amp_gain |
| SVMA1 tail Vds - Vdsat (mV) | >= 50 | 184 | 54.4 | 316 | stab1 |
| SVMA1 NMOS output Vds - Vdsat at VCM - 0.35 V (mV) | | 107 | 77.6 | 125 | stab1 |
| Non-overlap gap, smallest and largest (ns) | 2 to 6 | 3.26, 3.37 | 3.87, 3.98 | 3.05, 3.15 | clkgen_phases |

## 4 Run schedule

Each bench runs at tt, ss_cold and ff_hot unless named otherwise. The figures are the minutes of each single-thread
run in the CI run of commit aece08a on 8 cores, from the times of its run folders (`python3 doc/schedule.py
build/signoff/ganvar build/signoff/int1`), and the flow counts its 2 cores.

| Bench | Runs | Minutes each | Sum |
|---|---|---|---|
| mod_low | 3 | 29.7 to 31.3 | 92.1 |
| mod_wide | 3 | 29.2 to 30.6 | 89.5 |
| agree (block benches, then 104 periods on transistors) | 3 | 19.0 to 20.3 | 58.8 |
| int1_dc | 30 samples at tt, then 3 | 1.3 to 2.0 | 55.7 |
| model (block benches, then 48 sweeps of 65,536 periods in Icarus) | 3 | 8.9 to 9.9 | 28.2 |
| boot_stress | 3 | 6.2 to 6.6 | 19.5 |
| cint2_from_cs2 fault (model) | 1 | 9.5 | 9.5 |
| int1_hold | 3 | 2.5 to 2.8 | 7.9 |
| settle, in both configurations | 6 | 1.0 to 1.3 | 6.9 |
| flow (OpenROAD, 2 cores) | 1 | 6.5 | 6.5 |
| summer_reset | 3 | 1.7 to 2.1 | 5.9 |
| range_gate_p2 fault (make layout, then int1_dc) | 3 | 1.6 to 1.9 | 5.2 |
| int1_pins | 3 | 1.0 to 1.2 | 3.3 |
| slew1, stab1, stab2, noise, decimator, DRC, LVS, extraction, other faults, post scripts | | under 0.4 | 2.6 |
| Sum | | | 391.6 |

The six whole-modulator runs set the CI time, which was 60 minutes for that run. The sum is above the 240 CPU minutes
of the plan, because each whole-modulator run takes about 30 CPU minutes against about 14 aimed at, and the case stands
in signoff/pending. Gear at a truncation tolerance of 50 halved their CPU time on the schematic with the same bitstream
(doc/design_notes.rst, section 3.6), but the extracted int1 holds 556 MOS segments against 213 devices in its
schematic.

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
