.subckt clock_extract LA LB VRECT VDD VSS CLK

* pin pull-downs
* VRECT is left unconnected: the gates take their drive from the pins, so nothing draws bias
* thick oxide, because the gates take the whole pin swing of up to 3.5 v while the drains stay on the rail
* 1 um wide against the 0.3 by 0.5 um keepers below
XmSA SETB LA VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmRB RSTB LB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch on the rail
* long pmos: a weak keeper that either pull-down overrides, so a pin ringing in its own half finds
* the latch already flipped and adds no edge
XmKS SETB RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XmNS SETB RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XmKR RSTB SETB VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XmNR RSTB SETB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* output driver, high while LA holds the set
* sized for a clock gate, two flip-flops and their wire, about 20 ff
XmOP CLK SETB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmON CLK SETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch node capacitors, about 25 ff each: with the latch nodes on their 5 ff of wire alone, every
* whole-chip run stopped with a time step too small at a latch flip (the bandgap's hbt or the coil
* source named), 10 ff still did, 15 to 30 ff ran; costs about 1 ua at 3 v, tt (slower edges
* also let the output inverter conduct across for longer)
* no matching inverter on the reset node: its 2 ff of gate beside these only drew current
XcS SETB VSS cap_cmim w=4u l=4u
XcR RSTB VSS cap_cmim w=4u l=4u

* wire loads
XwS SETB VSS cparasitic c=5f
XwR RSTB VSS cparasitic c=5f
XwC CLK VSS cparasitic c=5f
.ends clock_extract
