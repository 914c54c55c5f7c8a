* ==============================================================================
* sources.inc   Supplies, references, clock and controls for benches
* ==============================================================================

* One period is 1/5.12 MHz. The clock starts after the supply ramp at two
* periods, so period k of the modulator starts at (k + 2) periods, and an EN
* edge placed in a clock-low half is taken at the next rising edge.

.param tclk  = {1/5.12e6}
.param tramp = 0.3u

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VVDD   vdd   0     pwl(0 0 0.05u 0 {tramp} {vdd})
VVCM   vcms  0     pwl(0 0 0.05u 0 {tramp} {vdd/2})
VVRP   vrps  0     pwl(0 0 0.05u 0 {tramp} {vdd/2+0.3})
VVRN   vrns  0     pwl(0 0 0.05u 0 {tramp} {vdd/2-0.3})
RVCM   vcms  vcm   50
RVRP   vrps  vrefp 50
RVRN   vrns  vrefn 50

* Pad and ESD capacitance of the reference pins. Without it the 50 ohm nodes
* switched by several picofarads stopped the low-range run with a time step
* too small at reltol = 1e-3.
CVCM   vcm   0     2p
CVRP   vrefp 0     2p
CVRN   vrefn 0     2p

* The bias current ramps with the supply, so the initial operating point is
* the unpowered circuit. A full 10 uA into an unpowered chip had put IBIAS at
* 4 V in the first time point.
IIB    vdd   ibias pwl(0 0 0.05u 0 {tramp} 10u)

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

VCLK   clks  0     pulse(0 {vdd} {2*tclk} 0.5n 0.5n {tclk/2-0.5n} {tclk})
RCLK   clks  clk   50
