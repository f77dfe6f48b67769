.subckt load_mod LA LB VRECT VDD MOD VSS

* rail-level inverter for the shifter's second input
XmI1 MODB MOD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmI2 MODB MOD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* level shifter to VRECT, cross-coupled hv pmos
XmL1 GB MOD VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmL2 G MODB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmL3 GB G VRECT VRECT sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XmL4 G GB VRECT VRECT sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switches, 5k rppd in series sets the load: 1k and 3k took the rail to 1.00 and 1.03 v at 3 v field
XmSA NA G VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=1.7p ad=1.9p ps=13.4u pd=11.9u
XmSB NB G VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=1.7p ad=1.9p ps=13.4u pd=11.9u
XrA LA NA VSS rppd w=2u l=38.5u b=0
XrB LB NB VSS rppd w=2u l=38.5u b=0

* wire loads
XwG G VSS cparasitic c=10f
.ends load_mod
