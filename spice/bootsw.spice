* ==============================================================================
* bootsw.spice   Bootstrapped NMOS sampling switch
* ==============================================================================

* A is the driven side (input or VCM), B the capacitor plate. The switch is on
* while PH is high. Bodies of the PMOS on the boosted top plate sit on that
* plate, and no device sees more than VDD across any pair of its terminals.

.subckt bootsw A B PH PHB VDD VSS w=10u wc=26u

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------

XMS   B    gate A    VSS  sg13_lv_nmos w={w}  l=0.13u as={w*0.34u} ad={w*0.34u} ps={2*(w+0.34u)} pd={2*(w+0.34u)}

* ------------------------------------------------------------------------------
* Boot capacitor
* ------------------------------------------------------------------------------

* about ten times the gate node, so the boost keeps 0.9 VDD
XCB   top  bottom cap_cmim w={wc} l={wc}
XWTOP top  VSS    cparasitic c=10f
XWBOT bottom VSS  cparasitic c=20f

* charged from VDD and VSS while PH is low
XMC   top  gate VDD  top  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMB   bottom PHB VSS VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Boost
* ------------------------------------------------------------------------------

* The bottom plate follows A and the top plate carries the gate. lift is
* started by PH and then held at the bottom plate by the boosted gate, so the
* PMOS between top plate and gate never sees more than VDD.
XMI   bottom gate A    VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMT   gate lift top    top  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XMLN  lift PH   bottom VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMLT  lift gate bottom VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* Weak, so that at turn-off the gate-held NMOS keeps lift on the falling
* bottom plate and the gate comes down with the top plate to VDD first.
XMLP  lift PH   VDD  VDD    sg13_lv_pmos w=0.5u l=0.5u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Gate discharge
* ------------------------------------------------------------------------------

* The cascode holds the boosted gate above the lower device, and its source
* is driven to VDD while the switch is on, so neither holds more than VDD.
* The lower device is slow enough that the gate has fallen toward VDD with the
* top plate before it pulls.
XMDA  gate VDD  middle VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMDB  middle PHB VSS VSS    sg13_lv_nmos w=0.5u l=1u    as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMDP  middle PHB VDD VDD    sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
.ends bootsw
