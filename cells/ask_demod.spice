.subckt ask_demod VRECT ISENSE VREF VDD IBIAS RST_N DOUT VSS

* summing node on the ISENSE pin: 0.4 of VRECT plus the limiter's copy current through 360k
* r2 returns to VSS, since the follower below is a pmos and reads down to 0 v
XrS1 VRECT ISENSE VSS rppd w=0.5u l=1750u b=0
XrS2 ISENSE VSS VSS rppd w=0.5u l=1167u b=0

* bias, 1 ua in
XmB IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XmB1 PB IBIAS VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmB2 PB PB VRECT VRECT sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmBT TAIL IBIAS VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* valley detector: pmos follower, 0.25 ua pull-up charges 0.5 pf at 0.5 v/us
XmPS PK PB VRECT VRECT sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmPF VSS ISENSE PK PK sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XcPK PK VSS cap_cmim w=18u l=18u

* low-pass, 0.1 us, takes the carrier ripple off
XrLP PK LP VSS rppd w=0.5u l=200u b=0
XcLP LP VSS cap_cmim w=18u l=18u

* differentiator: 2 pf into rhigh 1 meg, 2 us, so the pulse of one edge has died by the next
* four 18 um units, since the kit's mim is 30 um at most; common centroid with the twin's
* DIF takes the top plate, so the bottom plate's capacitance to the substrate loads LP instead
XcD1 DIF LP cap_cmim w=18u l=18u
XcD2 DIF LP cap_cmim w=18u l=18u
XcD3 DIF LP cap_cmim w=18u l=18u
XcD4 DIF LP cap_cmim w=18u l=18u
XrD DIF VL VSS rhigh w=0.5u l=338u b=0

* the comparator's level, half the rail, shared by both inputs so its value does not matter
* it is not taken from VREF: at 12 v field 25 na came out of this return into VREF (probe at the pin),
* which lifted VREF by 3% through the bandgap's 0.65 meg source
XrL1 VDD VL VSS rhigh w=0.5u l=1000u b=0
XrL2 VL VSS VSS rhigh w=0.5u l=1000u b=0
XcL VL VSS cap_cmim w=26u l=26u

* the comparator's reference: VL through the differentiator's own r and c, so DIF - VLF is the high-pass of LP alone
* with VL taken straight, the rail's slow settling after reset left DIF 15 to 20 mv under VL (2 us times the slope)
XrF VL VLF VSS rhigh w=0.5u l=338u b=0
XcF1 VLF VSS cap_cmim w=18u l=18u
XcF2 VLF VSS cap_cmim w=18u l=18u
XcF3 VLF VSS cap_cmim w=18u l=18u
XcF4 VLF VSS cap_cmim w=18u l=18u

* comparator with hysteresis, inputs DIF and VLF
* subthreshold pair, cross-coupled loads twice the diodes: about +-25 mv
XmC1 O1 DIF TAIL VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XmC2 O2 VLF TAIL VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XmL1 O1 O1 VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmL2 O2 O2 VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmX1 O1 O2 VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmX2 O2 O1 VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preset: while RST_N is low and for a few us after, o2 and q are held at VDD, the carrier-on state
* o2 is taken to where it rests in that state, so nothing fights its diode load: pulling o1 down against
* xml1 drew 22 to 25 ua from the rail and held VRECT 0.18 V low at 3 v field until the release
* q is held as well, because o1 alone drives it while the tail current leans to o2
XrR RST_N RD VSS rhigh w=0.5u l=1000u b=0
XcR1 RD VSS cap_cmim w=29u l=29u
XcR2 RD VSS cap_cmim w=29u l=29u
XmR1 O2 RD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmR2 Q RD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output: o1 low (DIF above VLF) gives DOUT high
XmO1 Q O1 VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmO4 M O2 VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmO5 M M VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XmO2 Q M VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XmI1 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmI2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XmI3 DOUT QB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmI4 DOUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ask_demod
