* mod_low: whole modulator, low range, -6 dBFS sine at 20 kHz
* ==============================================================================
* mod_low.sp   Whole modulator on the low range
* ==============================================================================

.param range_v = {vdd}
.param amp     = 0.075
.param periods = 256
.include spice/ganvar.spice
.include benches/mod.inc
.end
