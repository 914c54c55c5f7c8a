* dc_low: whole modulator, low range, +50 mV DC input
* ==============================================================================
* dc_low.sp   Whole modulator on the low range with a DC input
* ==============================================================================

.param range_v = {vdd}
.param vin     = 0.05
.param periods = 160
.include spice/ganvar.spice
.include benches/dc.inc
.end
