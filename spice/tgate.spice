* ==============================================================================
* tgate.spice   Transmission-gate switch for the capacitor networks
* ==============================================================================

* A and B are the switched terminals, G turns the gate on, GB is its complement.
* Widths come from the instance, so every network keeps its sizing beside the
* switch it belongs to. Junction areas follow one finger with 0.34 um ends.

.subckt tgate A B G GB VDD VSS wn=2u wp=2u l=0.13u
XMN A G  B VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP A GB B VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends tgate
