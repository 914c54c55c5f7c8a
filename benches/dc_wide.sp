* dc_wide: whole modulator, wide range, -0.3 V DC input
* ==============================================================================
* dc_wide.sp   Whole modulator on the wide range with a DC input
* ==============================================================================

.param range_v = 0
.param vin     = -0.3
.param periods = 160
.include spice/ganvar.spice
.include benches/dc.inc
.end
