.subckt por VDD VRECT VREF IBIAS RST_N VSS

* bias, 1 ua in, 0.25 ua to each branch, 0.5 ua to the bias check
XmB IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XmT1 T1 IBIAS VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmT2 T2 IBIAS VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmT3 PX IBIAS VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmPX PX PX VRECT VRECT sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmPY VX PX VRECT VRECT sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rail divider, release at 0.92 v: 0.6 / 0.92 = 0.652
* rhigh, 3.5 meg in all: 0.34 ua at 1.2 v; 0.25 pf filter adds 25 mv on a 10 us ramp
XrD1 VDD DIV VSS rhigh w=0.5u l=410u b=0
XrD2 DIV DL VSS rhigh w=0.5u l=770u b=0
XcD DIV VSS cap_cmim w=13u l=13u

* hysteresis: once released, 141 um more in the lower leg moves the reassert about 50 mv down
* shorted while the reset is asserted, from RST_N through an inverter of its own: with its gate on n1,
* RST_N followed the rail up at power-up in 5 of 20 mismatch samples
XrH DL VSS VSS rhigh w=0.5u l=141u b=0
XmH DL RB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmHP RB RST_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XmHN RB RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* vref check level, 0.25 ua into rppd: 0.45 v, tracks the reference's own rppd
XrX VX VSS VSS rppd w=0.5u l=3500u b=0

* both comparators sit on the rail with lv devices: an hv pair has no tail headroom with 0.6 v
* inputs at slow_cold, and the checks only matter once the rail nears the release level
* rail comparator, ok1 rises when DIV passes VREF
XmA1 D1 DIV T1 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmA2 OK1 VREF T1 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmA3 D1 D1 VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmA4 OK1 D1 VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vref comparator, ok2 rises when VREF passes VX
XmC1 D2 VREF T2 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmC2 OK2 VX T2 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmC3 D2 D2 VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmC4 OK2 D2 VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias check: a copy of half the bias current against rhigh from the rail
* BOK rises once the bias passes about half its nominal value (0.25 ua x 3.6 meg = 0.9 v)
XmT4 BN IBIAS VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XrBN VDD BN VSS rhigh w=0.5u l=1200u b=0
XmBP BOK BN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmBN BOK BN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* release needs all three, on the rail; the pull-up turns off once released
* hv stack: an ok node cannot fall below the pair's tail, about 0.4 v, which an lv gate would take as high
XmS1 N1 OK1 N2 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmS2 N2 OK2 N3 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmS3 N3 BOK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmU N1 RST_N VDD VDD sg13_lv_pmos w=0.3u l=5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* weak keeper, reasserts the reset when any check drops
XmK N1 VSS VDD VDD sg13_lv_pmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XmI1P RST_N N1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmI1N RST_N N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
XwD DIV VSS cparasitic c=10f
XwR RST_N VSS cparasitic c=10f
.ends por
