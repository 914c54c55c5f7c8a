* mod_wide: whole modulator, wide range, -6 dBFS sine at 20 kHz
* ==============================================================================
* mod_wide.sp   Whole modulator on the wide range
* ==============================================================================

.param range_v = 0
.param amp     = 0.3
.param periods = 256
.include spice/ganvar.spice
.include benches/mod.inc
.end
