* ==============================================================================
* core.inc   Modulator core with the decision driven by the bench
* ==============================================================================

* clkgen takes its decision from the bench node dsel, so the first
* integrator can be stepped with a chosen DAC level. The comparator still
* loads the summer, and its decision is left on dq.

XDUT   vdd 0 inp inn vcm vrefp vrefn ibias clk en range dout dsel dq ganvar_core
CDOUT  dout  0     50f
