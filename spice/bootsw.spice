* ==============================================================================
* bootsw.spice   Bootstrapped NMOS sampling switch
* ==============================================================================

* A is the driven side (input or reference), B the capacitor plate. The switch
* is on while PHB is low. Bodies of the PMOS on the boosted top plate sit on
* that plate. Every device should hold no more than VDD across any pair of
* its terminals, and the boot_stress bench prints the largest such voltage.

.subckt bootsw A B PHB VDD VSS w=10u wc=26u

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

* charged from VDD and VSS while the switch is off
XMC   top  gate VDD  top  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
* It must supply the gate's charge while the top plate shares it, so it
* follows the switch width.
XMB   bottom hold VSS VSS sg13_lv_nmos w={max(4u,w/4)} l=0.13u as={max(4u,w/4)*0.34u} ad={max(4u,w/4)*0.34u} ps={2*(max(4u,w/4)+0.34u)} pd={2*(max(4u,w/4)+0.34u)}

* ------------------------------------------------------------------------------
* Boost
* ------------------------------------------------------------------------------

* Turn-on runs in order: on lets the top plate charge the gate while hold
* still grounds the bottom plate, and hold then lets the bottom plate follow
* A and shuts the gate discharge path. Turn-off runs the other way, so hold
* grounds the bottom plate while the gate still follows the top plate down,
* and on releases lift last. A bottom plate released first fell 0.28 V below
* ground at ff_hot, and a gate cut from the top plate first stayed 1.3 V
* above the grounded bottom plate at ss_cold. The weak pull-down of on and
* of hold sets these delays.
XMRN  ready PHB VSS  VSS    sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMRP  ready PHB VDD  VDD    sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMON  on   PHB  VSS  VSS    sg13_lv_nmos w=0.3u l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP  on   PHB  VDD  VDD    sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMHN  hold on   hstack VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMHS  hstack ready VSS VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMHP  hold on   VDD  VDD    sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMHQ  hold ready VDD VDD    sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* The bottom plate follows A and the top plate carries the gate. lift is
* started by on and then held at the bottom plate by the boosted gate, so the
* PMOS between top plate and gate never sees more than VDD.
XMI   bottom gate A    VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

XMT   gate lift top    top  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMLN  lift on   bottom VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMLT  lift gate bottom VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* The pull-up takes lift from the gate-held NMOS once the discharge path has
* brought the gate below VDD, which ends the turn-off within 1.2 ns at
* ss_cold.
XMLP  lift on   VDD  VDD    sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* Gate capacitors on the small nodes. They damp the kick of the edges
* through gate overlap, which lifted these nodes up to 0.12 V beyond the rails,
* and the one on hold sets the time the gate has to charge before the bottom
* plate goes. Without them the largest terminal voltage at ff_hot rose from
* 1.05 to 1.11 VDD (boot_stress). About 15 fF/um2 of gate oxide.
XKLFT VSS    lift   VSS VSS sg13_lv_nmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; 20 fF
XKMID VSS    middle VSS VSS sg13_lv_nmos w=1.6u l=1.6u as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; 40 fF
XKON  VSS    on     VSS VSS sg13_lv_nmos w=0.8u l=0.8u as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; 10 fF
XKHLD VSS    hold   VSS VSS sg13_lv_nmos w=1.6u l=1.6u as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; 40 fF

* ------------------------------------------------------------------------------
* Gate discharge
* ------------------------------------------------------------------------------

* The cascode holds the boosted gate above the lower device, and its source
* is driven to VDD while the switch is on, so neither holds more than VDD.
XMDA  gate VDD  middle VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMDB  middle hold VSS VSS   sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMDP  middle hold VDD VDD   sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
.ends bootsw
