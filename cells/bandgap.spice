.subckt bandgap VRECT IBIAS VREF VSS

* pmos mirror
Xpa a pg VRECT VRECT sg13_hv_pmos w=10u l=10u ng=2 as=6p ad=6p ps=22.4u pd=22.4u ; two 5/10 units in moderate inversion, sized for current matching with 1.3 V headroom
Xpb b pg VRECT VRECT sg13_hv_pmos w=10u l=10u ng=2 as=6p ad=6p ps=22.4u pd=22.4u
Xpo VREF pg VRECT VRECT sg13_hv_pmos w=20u l=10u ng=4 as=12p ad=12p ps=44.8u pd=44.8u ; four units so that R3 and the VREF time constant halve
Xpd pg pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u ; mirror input, fed by the second stage

* bipolar pair, area ratio 10
* self-heating is off on every hbt, because each one dissipates a few nW and its thermal node stalls the solver near zero current
* q1 and q2 stay rows of devices: the kit draws the 10% area spread once per instance whatever its Nx,
* so q1 as one device of Nx=8 would spread by 10% instead of 3.5%
Xq1_1 a a VSS VSS npn13G2 Nx=1 selft=0 ; eight devices average the 10% per-device area spread
Xq1_2 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_3 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_4 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_5 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_6 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_7 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_8 a a VSS VSS npn13G2 Nx=1 selft=0
Xq2_1 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_2 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_3 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_4 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_5 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_6 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_7 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_8 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_9 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_10 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_11 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_12 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_13 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_14 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_15 c c VSS VSS npn13G2 Nx=5 selft=0
Xq2_16 c c VSS VSS npn13G2 Nx=5 selft=0

* ctat dividers, tapped at half for the amplifier
* a row of 1/100 rhigh units is one instance here, 0.108 um longer for each inner pair of contacts
* (160 ohm at tt), so that it equals the chain; 1 um wide to keep the width spread small
Xra a ta VSS rhigh w=1u l=800.76u ; eight units in the layout, interleaved with rb, rc and rd
Xrb ta VSS VSS rhigh w=1u l=800.76u
Xrc b tb VSS rhigh w=1u l=800.76u
Xrd tb VSS VSS rhigh w=1u l=800.76u

* ptat resistor
Xre b c VSS rhigh w=1u l=200.11u ; two units

* output resistor
Xro VREF VSS VSS rhigh w=1u l=457.435u ; four units and a 57 um trim to 0.6 V

* tap compensation
Xcta a ta cap_cmim w=18u l=18u ; balances the input gate capacitance on the tap
Xctb b tb cap_cmim w=18u l=18u

* amplifier
Xpt tail pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u ; tail tracks the core current
Xpi1 dn ta tail tail sg13_hv_pmos w=20u l=10u ng=2 as=12p ad=12p ps=42.4u pd=42.4u ; input pair in weak inversion, well tied to tail for headroom, two 10/10 units a side
Xpi2 g5 tb tail tail sg13_hv_pmos w=20u l=10u ng=2 as=12p ad=12p ps=42.4u pd=42.4u
Xnl1 dn dn VSS VSS sg13_hv_nmos w=20u l=10u ng=1 as=12p ad=12p ps=41.2u pd=41.2u ; wide loads keep g5 well below the tail node
Xnl2 g5 dn VSS VSS sg13_hv_nmos w=20u l=10u ng=1 as=12p ad=12p ps=41.2u pd=41.2u

* second stage
Xn5 pg g5l s5 VSS sg13_hv_nmos w=12u l=2u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u ; degenerated so that a start-up overshoot stays linear
Xrs s5 VSS VSS rhigh w=1u l=200.11u ; two units
* the loop testbench opens this link to break the loop at the second stage's gate
Xrlink g5 g5l VSS rppd w=1u l=4u ; about 1 kOhm
Xrz g5 gz VSS rhigh w=1u l=800.76u ; lead zero for the dominant pole, eight units
Xcc gz VSS cap_cmim w=26u l=26u ; dominant pole, 1 pf: 0.6 pf left 46 deg at fast_hot

* bias input
Xnb IBIAS IBIAS VSS VSS sg13_hv_nmos w=16u l=10u ng=8 as=9.6p ad=9.6p ps=41.6u pd=41.6u ; sinks the 1 uA bias, eight 2/10 units
Xnfl pg IBIAS VSS VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.96p ad=0.96p ps=4.4u pd=4.4u ; bias floor near 0.1 uA keeps the core out of the dead zone after an overshoot

* start-up detector
* en rises once Q1 carries current, so the dead zone with both diodes off also counts as not started
Xqd qc a VSS VSS npn13G2 Nx=4 selft=0 ; half of Q1, copies its current; its area spread only moves the detector's threshold
Xncs qp tail qc VSS sg13_hv_nmos w=10u l=1u ng=1 as=6p ad=6p ps=21.2u pd=21.2u ; keeps the hbt collector below its vce limit
Xpqd qp qp VRECT VRECT sg13_hv_pmos w=10u l=2u ng=1 as=6p ad=6p ps=21.2u pd=21.2u
Xpqe en qp VRECT VRECT sg13_hv_pmos w=10u l=2u ng=1 as=6p ad=6p ps=21.2u pd=21.2u
Xnlk en IBIAS VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u ; about 15 nA threshold from IBIAS
Xcen en VSS cap_cmim w=5u l=5u ; holds en low while VRECT ramps
Xpinv enb en VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xninv enb en VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* start-up kick
* g5 is pumped from VRECT and clamped by a replica of the second stage, so the core starts near its own current
Xrh VRECT hs VSS rhigh w=1u l=400.325u ; limits the pump current, four units
Xph g5 en hs VRECT sg13_hv_pmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnr g5 g5 rr VSS sg13_hv_nmos w=24u l=2u ng=1 as=14.4p ad=14.4p ps=49.2u pd=49.2u ; twice n5, with half its degeneration
Xrr1 rr sr VSS rhigh w=1u l=100u
Xnsw sr enb VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xnpg pg enb sg VSS sg13_hv_nmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u ; pulls the mirror on while the kick lasts
* twelve units, two instances because the kit's rhigh is at most 1 mm long
Xrg1 sg ng VSS rhigh w=1u l=600.54u
Xrg2 ng VSS VSS rhigh w=1u l=600.54u

* wire loads
XwA a VSS cparasitic c=10f
XwB b VSS cparasitic c=10f
XwTa ta VSS cparasitic c=5f
XwTb tb VSS cparasitic c=5f
XwP pg VSS cparasitic c=20f
XwG g5 VSS cparasitic c=10f
.ends bandgap
