.subckt bandgap VRECT IBIAS VREF VSS

* pmos mirror
Xpa1 a pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u ; 5/10 unit in moderate inversion, sized for current matching with 1.3 V headroom
Xpa2 a pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpb1 b pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpb2 b pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpo1 VREF pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u ; four units so that R3 and the VREF time constant halve
Xpo2 VREF pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpo3 VREF pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpo4 VREF pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpd pg pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u ; mirror input, fed by the second stage

* bipolar pair, area ratio 10
* self-heating is off on every hbt, because each one dissipates a few nW and its thermal node stalls the solver near zero current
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
Xra1 a na1 VSS rhigh w=1u l=100u ; rhigh unit 1/100, 1 um wide to keep the width spread small
Xra2 na1 na2 VSS rhigh w=1u l=100u
Xra3 na2 na3 VSS rhigh w=1u l=100u
Xra4 na3 na4 VSS rhigh w=1u l=100u
Xra5 na4 na5 VSS rhigh w=1u l=100u
Xra6 na5 na6 VSS rhigh w=1u l=100u
Xra7 na6 na7 VSS rhigh w=1u l=100u
Xra8 na7 ta VSS rhigh w=1u l=100u
Xrb1 ta ma1 VSS rhigh w=1u l=100u
Xrb2 ma1 ma2 VSS rhigh w=1u l=100u
Xrb3 ma2 ma3 VSS rhigh w=1u l=100u
Xrb4 ma3 ma4 VSS rhigh w=1u l=100u
Xrb5 ma4 ma5 VSS rhigh w=1u l=100u
Xrb6 ma5 ma6 VSS rhigh w=1u l=100u
Xrb7 ma6 ma7 VSS rhigh w=1u l=100u
Xrb8 ma7 VSS VSS rhigh w=1u l=100u
Xrc1 b nb1 VSS rhigh w=1u l=100u
Xrc2 nb1 nb2 VSS rhigh w=1u l=100u
Xrc3 nb2 nb3 VSS rhigh w=1u l=100u
Xrc4 nb3 nb4 VSS rhigh w=1u l=100u
Xrc5 nb4 nb5 VSS rhigh w=1u l=100u
Xrc6 nb5 nb6 VSS rhigh w=1u l=100u
Xrc7 nb6 nb7 VSS rhigh w=1u l=100u
Xrc8 nb7 tb VSS rhigh w=1u l=100u
Xrd1 tb mb1 VSS rhigh w=1u l=100u
Xrd2 mb1 mb2 VSS rhigh w=1u l=100u
Xrd3 mb2 mb3 VSS rhigh w=1u l=100u
Xrd4 mb3 mb4 VSS rhigh w=1u l=100u
Xrd5 mb4 mb5 VSS rhigh w=1u l=100u
Xrd6 mb5 mb6 VSS rhigh w=1u l=100u
Xrd7 mb6 mb7 VSS rhigh w=1u l=100u
Xrd8 mb7 VSS VSS rhigh w=1u l=100u

* ptat resistor
Xre1 b nc1 VSS rhigh w=1u l=100u
Xre2 nc1 c VSS rhigh w=1u l=100u

* output resistor
Xro1 VREF no1 VSS rhigh w=1u l=100u
Xro2 no1 no2 VSS rhigh w=1u l=100u
Xro3 no2 no3 VSS rhigh w=1u l=100u
Xro4 no3 no4 VSS rhigh w=1u l=100u
Xro5 no4 VSS VSS rhigh w=1u l=57u ; trims the output to 0.6 V

* tap compensation
Xcta a ta cap_cmim w=18u l=18u ; balances the input gate capacitance on the tap
Xctb b tb cap_cmim w=18u l=18u

* amplifier
Xpt tail pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u ; tail tracks the core current
Xpi1_1 dn ta tail tail sg13_hv_pmos w=10u l=10u ng=1 as=6p ad=6p ps=21.2u pd=21.2u ; input pair in weak inversion, well tied to tail for headroom
Xpi2_1 g5 tb tail tail sg13_hv_pmos w=10u l=10u ng=1 as=6p ad=6p ps=21.2u pd=21.2u
Xpi1_2 dn ta tail tail sg13_hv_pmos w=10u l=10u ng=1 as=6p ad=6p ps=21.2u pd=21.2u
Xpi2_2 g5 tb tail tail sg13_hv_pmos w=10u l=10u ng=1 as=6p ad=6p ps=21.2u pd=21.2u
Xnl1 dn dn VSS VSS sg13_hv_nmos w=20u l=10u ng=1 as=12p ad=12p ps=41.2u pd=41.2u ; wide loads keep g5 well below the tail node
Xnl2 g5 dn VSS VSS sg13_hv_nmos w=20u l=10u ng=1 as=12p ad=12p ps=41.2u pd=41.2u

* second stage
Xn5 pg g5l s5 VSS sg13_hv_nmos w=12u l=2u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u ; degenerated so that a start-up overshoot stays linear
Xrs1 s5 ns1 VSS rhigh w=1u l=100u
Xrs2 ns1 VSS VSS rhigh w=1u l=100u
* the loop testbench opens this link to break the loop at the second stage's gate
Xrlink g5 g5l VSS rppd w=1u l=4u ; about 1 kOhm
Xrz1 g5 nz1 VSS rhigh w=1u l=100u ; lead zero for the dominant pole
Xrz2 nz1 nz2 VSS rhigh w=1u l=100u
Xrz3 nz2 nz3 VSS rhigh w=1u l=100u
Xrz4 nz3 nz4 VSS rhigh w=1u l=100u
Xrz5 nz4 nz5 VSS rhigh w=1u l=100u
Xrz6 nz5 nz6 VSS rhigh w=1u l=100u
Xrz7 nz6 nz7 VSS rhigh w=1u l=100u
Xrz8 nz7 gz VSS rhigh w=1u l=100u
Xcc gz VSS cap_cmim w=26u l=26u ; dominant pole, 1 pf: 0.6 pf left 46 deg at fast_hot

* bias input
Xnb1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u ; sinks the 1 uA bias
Xnb2 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb3 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb4 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb5 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb6 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb7 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb8 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnfl pg IBIAS VSS VSS sg13_hv_nmos w=1.6u l=10u ng=1 as=0.96p ad=0.96p ps=4.4u pd=4.4u ; bias floor near 0.1 uA keeps the core out of the dead zone after an overshoot

* start-up detector
* en rises once Q1 carries current, so the dead zone with both diodes off also counts as not started
Xqd1 qc a VSS VSS npn13G2 Nx=1 selft=0 ; half of Q1, copies its current
Xqd2 qc a VSS VSS npn13G2 Nx=1 selft=0
Xqd3 qc a VSS VSS npn13G2 Nx=1 selft=0
Xqd4 qc a VSS VSS npn13G2 Nx=1 selft=0
Xncs qp tail qc VSS sg13_hv_nmos w=10u l=1u ng=1 as=6p ad=6p ps=21.2u pd=21.2u ; keeps the hbt collector below its vce limit
Xpqd qp qp VRECT VRECT sg13_hv_pmos w=10u l=2u ng=1 as=6p ad=6p ps=21.2u pd=21.2u
Xpqe en qp VRECT VRECT sg13_hv_pmos w=10u l=2u ng=1 as=6p ad=6p ps=21.2u pd=21.2u
Xnlk en IBIAS VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u ; about 15 nA threshold from IBIAS
Xcen en VSS cap_cmim w=5u l=5u ; holds en low while VRECT ramps
Xpinv enb en VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xninv enb en VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* start-up kick
* g5 is pumped from VRECT and clamped by a replica of the second stage, so the core starts near its own current
Xrh1 VRECT nh1 VSS rhigh w=1u l=100u ; limits the pump current
Xrh2 nh1 nh2 VSS rhigh w=1u l=100u
Xrh3 nh2 nh3 VSS rhigh w=1u l=100u
Xrh4 nh3 hs VSS rhigh w=1u l=100u
Xph g5 en hs VRECT sg13_hv_pmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnr g5 g5 rr VSS sg13_hv_nmos w=24u l=2u ng=1 as=14.4p ad=14.4p ps=49.2u pd=49.2u ; twice n5, with half its degeneration
Xrr1 rr sr VSS rhigh w=1u l=100u
Xnsw sr enb VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xnpg pg enb sg VSS sg13_hv_nmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u ; pulls the mirror on while the kick lasts
Xrg1 sg ng1 VSS rhigh w=1u l=100u
Xrg2 ng1 ng2 VSS rhigh w=1u l=100u
Xrg3 ng2 ng3 VSS rhigh w=1u l=100u
Xrg4 ng3 ng4 VSS rhigh w=1u l=100u
Xrg5 ng4 ng5 VSS rhigh w=1u l=100u
Xrg6 ng5 ng6 VSS rhigh w=1u l=100u
Xrg7 ng6 ng7 VSS rhigh w=1u l=100u
Xrg8 ng7 ng8 VSS rhigh w=1u l=100u
Xrg9 ng8 ng9 VSS rhigh w=1u l=100u
Xrg10 ng9 ng10 VSS rhigh w=1u l=100u
Xrg11 ng10 ng11 VSS rhigh w=1u l=100u
Xrg12 ng11 VSS VSS rhigh w=1u l=100u

* wire loads
XwA a VSS cparasitic c=10f
XwB b VSS cparasitic c=10f
XwTa ta VSS cparasitic c=5f
XwTb tb VSS cparasitic c=5f
XwP pg VSS cparasitic c=20f
XwG g5 VSS cparasitic c=10f
.ends bandgap
