.subckt limiter LA LB VRECT VREF IBIAS ISENSE VSS

* shunt across the coil, mirrored from the gate diode
XmsA LA G VSS VSS sg13_hv_nmos w=60u l=0.45u ng=12 as=12.1p ad=12.1p ps=69.9u pd=69.9u
XmsB LB G VSS VSS sg13_hv_nmos w=60u l=0.45u ng=12 as=12.1p ad=12.1p ps=69.9u pd=69.9u
XmsD G G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XcG G VSS cap_cmim w=7u l=7u

* threshold-referenced sense divider
XrC1a VRECT X2 VSS rppd w=0.5u l=5500u
XrC1b X2 X VSS rppd w=0.5u l=2360u
XrC2 X VSS VSS rhigh w=0.5u l=322u
XcC1 VRECT X cap_cmim w=21u l=21u
XcC1a VRECT X2 cap_cmim w=26u l=26u
XcC2 X VSS cap_cmim w=28u l=28u

* proportional path
XmC1 YC X SS VSS sg13_hv_nmos w=200u l=1u ng=20 as=40.5p ad=40.5p ps=224u pd=224u
XrS SS VSS VSS rhigh w=0.5u l=16u
XmCc Y X2 YC VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
XrY VRECT Y VSS rhigh w=0.5u l=308u
XrC VRECT SC VSS rhigh w=0.5u l=18.5u
XcC VRECT SC cap_cmim w=26u l=26u
XmC3 G Y SC SC sg13_hv_pmos w=8u l=0.4u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u

* isense copy
XrCc VRECT SCc VSS rhigh w=0.5u l=296u
XmC3c ISENSE Y SCc SCc sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias
XmB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmB1 PB IBIAS VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XmB2 PB PB VRECT VRECT sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmB3 TAIL PB VRECT VRECT sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim integrator
XrS1 VRECT SENSE VSS rhigh w=0.5u l=2425u
XrS2 SENSE VSS VSS rhigh w=0.5u l=661u
XmA1 DA SENSE TAIL VRECT sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XmA2 DB VREF TAIL VRECT sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XmL1 DA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmL2 DC DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmL3 DB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmL4 FB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmP5 DC DC VRECT VRECT sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmP6 FB DC VRECT VRECT sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XcI FB VSS cap_cmim w=22u l=22u
XmFC FB FB VSS VSS sg13_hv_nmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim current into the sense tap, bounded both ways by the bias
XmT X FB TS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XrT TS TL VSS rhigh w=0.5u l=1540u
XmTL TL IBIAS VSS VSS sg13_hv_nmos w=0.5u l=28u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XmT0 X PB VRECT VRECT sg13_hv_pmos w=0.5u l=14u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends limiter
