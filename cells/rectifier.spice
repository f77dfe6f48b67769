.subckt rectifier LA LB VRECT VSS

* lower pair, gates cross-connected
* w: the limiter's shunt current at 12 v returns through these; 60 um keeps the coil 45 mv lower than 20 um
XmnA LA LB VSS VSS sg13_hv_nmos w=60u l=0.45u ng=8 as=12.8p ad=11.4p ps=80u pd=64u
XmnB LB LA VSS VSS sg13_hv_nmos w=60u l=0.45u ng=8 as=12.8p ad=11.4p ps=80u pd=64u

* upper pair, pmos diodes with the gate held a little below one threshold under VRECT
* w: 0.52 v from coil peak to mean VRECT at 70 ua, slow_cold; w/l twice the replica's
* reverse charge 2 to 5% of forward at 3 v, up to 8% at 12 v fast_hot (rectifier bench)
XmpA VRECT VG LA NWA sg13_hv_pmos w=200u l=0.4u ng=20 as=37p ad=38p ps=222u pd=208u
XmpB VRECT VG LB NWB sg13_hv_pmos w=200u l=0.4u ng=20 as=37p ad=38p ps=222u pd=208u

* switched n-wells, each tied to the higher of its coil pin and VRECT
XmwA1 NWA VRECT LA NWA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmwA2 NWA LA VRECT NWA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmwB1 NWB VRECT LB NWB sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmwB2 NWB LB VRECT NWB sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* threshold replica
* rhigh 2.6 meg: 0.9 uA at VRECT 2.8 V, 0.3 uA at 1.3 V
XmpR VG VG VRECT VRECT sg13_hv_pmos w=100u l=0.4u ng=10 as=19p ad=19p ps=112u pd=104u
XrR VG VSS VSS rhigh w=0.5u l=880u b=0
XcG VG VRECT cap_cmim w=10u l=10u

* storage capacitor, 100 pf: 26 mv ripple at 70 ua, and VRECT follows a reader edge within about 1 us
XcS VRECT VSS cap_cmim w=258u l=258u

* wire loads
XwA LA VSS cparasitic c=60f
XwB LB VSS cparasitic c=60f
XwG VG VSS cparasitic c=20f
XwR VRECT VSS cparasitic c=100f
.ends rectifier
