* main: whole modulator, wide range, -6 dBFS sine at 20 kHz, short run
* ==============================================================================
* main.sp   Short whole-modulator run on the wide range
* ==============================================================================

* The sign-off's mod_wide runs 256 periods. This run takes 112, so that it
* finishes in about 12 CPU minutes, and its check skips 16 and uses a
* sinc2 of length 48.

.param range_v = 0
.param amp     = 0.3
.param periods = 112

.control
set quarters
.endc

.include spice/ganvar.spice
.include benches/mod.inc
.end
