.subckt rectifier LA LB VRECT VSS

* lower pair, gates cross-connected
* w: the limiter's shunt current at 12 v returns through these; 60 um keeps the coil 45 mv lower than 20 um
XmnA LA LB VSS VSS sg13_hv_nmos w=60u l=0.45u ng=8 as=12.8p ad=11.4p ps=80u pd=64u
XmnB LB LA VSS VSS sg13_hv_nmos w=60u l=0.45u ng=8 as=12.8p ad=11.4p ps=80u pd=64u

* upper pair, pmos diodes with the gate held a little below one threshold under VRECT
* w/l 1.2 times the replica's
* 400 um met the same budgets with more margin, but limiter_loop then found no operating point at slow_cold, 4 and 6 v
XmpA VRECT VG LA NWA sg13_hv_pmos w=300u l=0.4u ng=30 as=56p ad=57p ps=333u pd=312u
XmpB VRECT VG LB NWB sg13_hv_pmos w=300u l=0.4u ng=30 as=56p ad=57p ps=333u pd=312u

* switched n-wells, each tied to the higher of its coil pin and VRECT
* the pin side switches from VG, so the well joins the pin as forward conduction starts;
* switched from VRECT it never closed at 3 v and the well floated 50 mv above the source at the peak
XmwA1 NWA VG LA NWA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmwA2 NWA LA VRECT NWA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmwB1 NWB VG LB NWB sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmwB2 NWB LB VRECT NWB sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* threshold replica
XmpR VG VG VRECT VRECT sg13_hv_pmos w=250u l=0.4u ng=25 as=47.5p ad=47.5p ps=280u pd=260u

* replica sink, one nmos gate-source voltage over rppd
* a resistor to VSS gave 0.3 ua at VRECT 1.3 v and 0.9 ua at 2.8 v, and twice as much at fast_hot as at slow_cold;
* this sink holds 1.20 to 1.35 ua at 3 and 12 v field at every corner
XmnR VG BIAS TAP VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XmnT BIAS TAP VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XrT TAP VSS VSS rppd w=0.5u l=900u b=0
XrB VRECT BIAS VSS rhigh w=0.5u l=2000u b=0

* gate hold
* the gates draw their channel charge from VG at each forward peak; 0.15 pf let VG rise 0.16 v there
XcG1 VG VRECT cap_cmim w=26u l=26u
XcG2 VG VRECT cap_cmim w=26u l=26u
XcG3 VG VRECT cap_cmim w=26u l=26u
XcG4 VG VRECT cap_cmim w=26u l=26u
XcG5 VG VRECT cap_cmim w=26u l=26u
XcG6 VG VRECT cap_cmim w=26u l=26u
XcG7 VG VRECT cap_cmim w=26u l=26u
XcG8 VG VRECT cap_cmim w=26u l=26u
XcG9 VG VRECT cap_cmim w=26u l=26u
XcG10 VG VRECT cap_cmim w=26u l=26u
XcG11 VG VRECT cap_cmim w=26u l=26u
XcG12 VG VRECT cap_cmim w=26u l=26u
XcG13 VG VRECT cap_cmim w=26u l=26u
XcG14 VG VRECT cap_cmim w=26u l=26u
XcG15 VG VRECT cap_cmim w=26u l=26u
XcG16 VG VRECT cap_cmim w=26u l=26u

* start-up pull-down on VG
* XcG carries VG up with VRECT at power-up, and the sink alone took 10 us to open the replica;
* XmpS pulls VG down until the replica copy XmpC lifts START to VRECT, and it stays off from then on
XmpC START VG VRECT VRECT sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XcK START VSS cap_cmim w=8u l=8u
XmpS VSS START VG VRECT sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* storage capacitor, 100 pf: 26 mv ripple at 70 ua, and VRECT follows a reader edge within about 1 us
XcS VRECT VSS cap_cmim w=258u l=258u

* wire loads
XwA LA VSS cparasitic c=60f
XwB LB VSS cparasitic c=60f
XwG VG VSS cparasitic c=20f
XwR VRECT VSS cparasitic c=100f
XwS BIAS VSS cparasitic c=10f
.ends rectifier
