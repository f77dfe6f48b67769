.subckt reference VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG VSS

* core at 0.5 uA, i = vgs(m1) / r
* rppd: its corners track the threshold, 2% spread over corners
* moderate inversion, vgs 0.71 v at tt
Xm1 X G VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XrG G VSS VSS rppd w=0.5u l=2800u b=0
* wide and lightly degenerated, x sits near 0.7 v so m7 keeps its headroom at VRECT 1.3 v
* the loop testbench opens this link to break the loop at m2's gate
XrL X XG VSS rppd w=1u l=4u
Xm2 P XG D2 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xr2 D2 VSS VSS rhigh w=0.5u l=30u b=0
Xm5 P P VRECT VRECT sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm6 G P VRECT VRECT sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm7 X P VRECT VRECT sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dominant pole on x, 15 pf, with a 40k zero: crossover 350 khz, 72 deg at VRECT 2.8 v
* without the zero the margin was 35 deg and the loop ran a limit cycle above 2.5 v
XcX XZ VSS cap_cmim w=100u l=100u
XrZ X XZ VSS rppd w=0.5u l=78u b=0

* start-up, lifts x while g sits below one threshold
* ms1 long and gated by g: at VRECT 2.8 v it must stay well under what ms3 sinks, or the start-up
* re-arms in every dip of g and the loop relaxes with a period near 30 us
Xms1 S G VRECT VRECT sg13_hv_pmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xms3 S G VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xms5 SB S VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xms6 SB S VRECT VRECT sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* w/l: a few ua into x, it reaches 0.7 v within about 5 us
Xms4 X SB VRECT VRECT sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* outputs, 1 uA each
Xo1 IB_REG P VRECT VRECT sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xo2 IB_LIM P VRECT VRECT sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xo3 IB_DEM P VRECT VRECT sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xo4 IB_POR P VRECT VRECT sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xo5 IB_BG P VRECT VRECT sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
XwP P VSS cparasitic c=30f
XwG G VSS cparasitic c=10f
.ends reference
