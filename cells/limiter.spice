.subckt limiter LA LB VRECT VREF IBIAS ISENSE VDD DOUT VSS

* shunt across the coil, mirrored from the gate diode
* 60 um: 1.5 mA at 1 V gate, and a low return path for LB below VSS
XmsA LA G VSS VSS sg13_hv_nmos w=60u l=0.45u ng=12 as=12.1p ad=12.1p ps=69.9u pd=69.9u
XmsB LB G VSS VSS sg13_hv_nmos w=60u l=0.45u ng=12 as=12.1p ad=12.1p ps=69.9u pd=69.9u
* 1/44 of one half: 1.1 mA costs about 25 uA of gate drive, and the gate pole stays above 10 mhz at 4 V field
XmsD G G VSS VSS sg13_hv_nmos w=1.35u l=0.45u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
* 75 ff: takes the coil ripple coupled through the shunt overlap, kept small for the gate pole
XcG G VSS cap_cmim w=7u l=7u

* threshold-referenced sense divider
* rppd over rhigh: the ratio falls when the threshold rises, so the trip holds over corners
XrC1a VRECT X2 VSS rppd w=0.5u l=5500u
XrC1b X2 X VSS rppd w=0.5u l=2360u
* length sets the bias-free trip, 0.1 to 0.3 V under the trimmed set point at 12 V field
XrC2 X VSS VSS rhigh w=0.5u l=388u
* 0.66 pf over the upper leg: 1.2x lead, trips early on the turn-on ramp
XcC1 VRECT X cap_cmim w=21u l=21u
* keeps the cascode gate with VRECT at turn-on
XcC1a VRECT X2 cap_cmim w=26u l=26u
XcC2 X VSS cap_cmim w=28u l=28u

* proportional path, bias-free
* 200 um: weak inversion at about 5 na per square, where the divider compensates the threshold
XmC1 YC X SS VSS sg13_hv_nmos w=200u l=1u ng=20 as=40.5p ad=40.5p ps=224u pd=224u
* 52 kohm: halves the gain at 12 V for phase margin
XrS SS VSS VSS rhigh w=0.5u l=16u
* cascode hides the wide drain from the load node
XmCc Y X2 YC VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
* 1 mohm sense load
XrY VRECT Y VSS rhigh w=0.5u l=308u
* 20 kohm rhigh degeneration: its corner spread cancels the gain spread of the sense stage
XrC VRECT SC VSS rhigh w=0.5u l=6.2u
* 3 pf bypass: lead zero near 2.5 mhz against the rectifier pole
XcC VRECT SC cap_cmim w=45u l=45u
* 12 um: 25 uA of gate drive at 12 V; 24 um loaded Y and cost 3 to 5 deg of margin
XmC3 G Y SC SC sg13_hv_pmos w=12u l=0.4u ng=2 as=3.18p ad=3.18p ps=19.1u pd=19.1u

* isense copy of the gate drive, 1/16 in w/l and in degeneration
* 1/48 left a 34 mv dip at the summing node at 6 v field, 8%, and fast_hot missed every edge
* 1/24 left a 28 mv pulse at 6 v, fast_hot, short of the lower threshold at its 3-sigma offset (model)
XrCc VRECT SCc VSS rhigh w=0.5u l=99.2u
XmC3c ISENSE Y SCc SCc sg13_hv_pmos w=1.5u l=0.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* bias from IBIAS
XmB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.25 ua tail
XmB1 PB IBIAS VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XmB2 PB PB VRECT VRECT sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmB3 TAIL PB VRECT VRECT sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim integrator against VREF
* 10 mohm tap at 0.223, 2.70 V against 0.6 V
XrS1 VRECT SENSE VSS rhigh w=0.5u l=2425u
XrS2 SENSE VSS VSS rhigh w=0.5u l=695u
* about 1 kohm, opened by limiter_loop to break the trim loop
XrLink SENSE SENSEG VSS rppd w=1u l=4u
* input wells on VRECT, so no drain can forward-bias them when the tail is off
XmA1 DA SENSEG TAIL VRECT sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XmA2 DB VREF TAIL VRECT sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XmL1 DA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmL2 DC DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmL3 DB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmL4 FB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmP5 DC DC VRECT VRECT sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmP6 FB DC VRECT VRECT sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* held in a reader's dip: with DOUT low and the rail up, xmh takes the tail current past the pair and FB
* keeps its charge; otherwise the trim integrates the dip's own sag of VRECT, and its recovery after a
* run of zeros reaches the summing node as a slope that the differentiator turns into a level
* DOUT is inverted on the rail, so that DOUT at VSS before the rail is up does not hold the trim
XmI1 DIP DOUT VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XmI2 DIP DOUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XmH TAIL DIP VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2.5 pf: trim crossover 21 to 29 khz
XcI FB VSS cap_cmim w=41u l=41u

* trim current out of the sense tap, which only raises the set point
* sink up to 0.35 ua from the bias, well over the 0.26 V droop from 4 to 12 V and the corner spread
* with IBIAS at zero there is no trim at all, so the turn-on clamp keeps its bias-free trip
XmT X FB TS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XrT TS TL VSS rhigh w=0.5u l=617u
XmTL TL IBIAS VSS VSS sg13_hv_nmos w=3.5u l=20u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* lower clamp on the integrator near the trim sink's threshold, about 5 na through a replica of xmt
* without it the integrator wound up from VSS through the sink's dead zone on a 27 mv error, and the
* trim at 12 v settled 60 us after VREF at slow_cold
* xmk2 and xmk4 are short, so the 5 na sets kg up within a few us of the bias
XmK1 KG PB VRECT VRECT sg13_hv_pmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 na from the 0.25 ua bias diode
XmK2 KG KG KS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmK3 KS KS VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the w/l of xmt
XmK4 VRECT KG FB VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmk2, so FB stops at KS

* wire loads
XwG G VSS cparasitic c=30f
XwX X VSS cparasitic c=10f
XwY Y VSS cparasitic c=5f
XwS ISENSE VSS cparasitic c=20f

.ends limiter
