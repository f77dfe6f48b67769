.subckt regulator VRECT VREF IBIAS VDD VSS

* bias
Xmn1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ibias diode, 1 uA
Xmn2 tail IBIAS VSS VSS sg13_hv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ ota tail, 3 uA: the gate jumps by this times rz on a load step
Xmn3 pbias IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.25 uA into the pmos diode
Xmp1 pbias pbias VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pmos bias diode
Xmp2 lref pbias VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower source, 0.25 uA
Xmp3 lfb pbias VRECT VRECT sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower source, 0.25 uA

* input level shift
* the hv nmos pair cannot take 0.6 V at its gates at slow_cold, so both inputs are lifted by
* about 0.3 V in lv pmos followers; their wells sit on their sources and never see VRECT
Xmf1 VSS refs lref lref sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ large area for matching
Xmf2 VSS fbg lfb lfb sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ large area for matching
* soft-start follower beside xmf1: lref follows the lower of refs and ramp
* hv, so ramp can rise to VRECT, and its 0.27 to 0.34 V more vsg puts the rail near 0.6 V as the hold lets go,
* where the ota wakes up, instead of after a third of the ramp
Xmf3 VSS ramp lref lref sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ota
Xmi1 mirror lfb tail VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ weak inversion, low vgs and offset
Xmi2 gate lref tail VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ weak inversion, low vgs and offset
Xml1 mirror mirror VRECT VRECT sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ low vsg for headroom at 1.35 V
Xml2 gate mirror VRECT VRECT sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ low vsg for headroom at 1.35 V

* pass device and compensation
* rz and cc give the zero that holds the margin over the 50:1 load range
* rz in rppd: rhigh's corner spread cut the jump at fast_hot and the margin at slow_cold
Xmpass VDD gate VRECT VRECT sg13_hv_pmos w=50u l=0.4u ng=5 as=8.5p ad=6.8p ps=68.4u pd=54.72u $ 50 uA at 0.15 V drop, slow_cold
Xrz gate comp VSS rppd w=0.5u l=320u $ about 160 kOhm
Xcc comp VRECT cap_cmim w=200u l=200u $ 60 pF, keeps the zero with the smaller rz

* rail capacitor and divider
Xcl VDD VSS cap_cmim w=258u l=258u $ 100 pF
Xrd1 VDD fb VSS rhigh w=0.5u l=185u $ about 600 kOhm, 1 uA divider
Xrd2 fb VSS VSS rhigh w=0.5u l=185u
* the loop-gain testbench opens this link to break the loop at the tap
Xrlink fb fbg VSS rppd w=1u l=4u $ about 1 kOhm

* soft start
* a ramp from a copy of the bias into a mim, which xmf3 hands over to the filtered VREF near its end
* the soft start was an rc on VREF: its rhigh spread 2.2:1 over the corners, and at slow_cold it loaded VREF
* for tens of us, which held the limiter's set point and the rail low
* refs is not emptied during the hold, so it has followed VREF by the time the ramp reaches it
Xrss VREF refs VSS rhigh w=0.5u l=2000u $ about 6.5 MOhm
Xcss refs VSS cap_cmim w=14u l=14u $ 0.3 pF
Xmr1 ramp pbias VRECT VRECT sg13_hv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 15 nA
Xcr ramp VSS cap_cmim w=28.2u l=28.2u $ 1.2 pF, 11.6 to 11.8 mV/us at every corner
* gated from the buffered hold: hold itself at 0.1 to 0.2 V sinks more than xmr1's 15 nA at 85 C
Xmr2 ramp holdb VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties cr during hold

* hold while IBIAS is below about a quarter of its nominal value
* xmd1 against xmd2 is a delta-vgs over r comparison; its trip is kept far under the bias, because near it
* hold settled between the rails as VRECT and mismatch moved xmd1's current
Xmd1 hold pbias sdeg sdeg sg13_hv_pmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 8 times the bias diode
Xrdeg VRECT sdeg VSS rppd w=0.5u l=770u $ about 400 kOhm, rppd for a small spread
Xmd2 hold IBIAS VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 0.625 of IBIAS
* hysteresis: 0.31 of IBIAS more once released, so only a collapsing bias holds again
Xmd3 hyst IBIAS VSS VSS sg13_hv_nmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
Xmd4 hold holdn hyst VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.94 pf: keeps hold at VRECT while IBIAS is zero and slows its release; with 0.1 pf the release was so
* steep that the start-up bench stopped on a time step too small in 4 of 30 runs
Xch hold VRECT cap_cmim w=25u l=25u

* hold as logic levels
Xmh1 holdn hold VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmh2 holdn hold VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmh4 holdb holdn VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmh5 holdb holdn VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmh3 gate holdn VRECT VRECT sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls the pass gate to VRECT

* gate preset while the rail is near zero
* the ota is starved while the soft-start node is below about 0.3 V and cannot slew cc in time,
* so xmps2 walks the pass gate down to conduction and shuts itself off once VDD passes about 0.1 V
Xmps1 gate holdn preset VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ off during hold
Xmps2 preset IBIAS VDD VSS sg13_hv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 3 uA at VDD = 0

* wire loads
XwG gate VSS cparasitic c=20f
XwM mirror VSS cparasitic c=10f
XwF fb VSS cparasitic c=10f
XwR refs VSS cparasitic c=10f
XwS ramp VSS cparasitic c=10f
XwH holdn VSS cparasitic c=5f
XwB holdb VSS cparasitic c=5f
.ends regulator
