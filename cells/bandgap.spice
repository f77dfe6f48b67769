.subckt bandgap VRECT IBIAS VREF VSS

* core mirrors
Xpa1 a pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpa2 a pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpb1 b pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpb2 b pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpo1 VREF pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpo2 VREF pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpo3 VREF pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpo4 VREF pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpd1 pg pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u

* bipolar core
Xq1_1 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_2 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_3 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_4 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_5 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_6 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_7 a a VSS VSS npn13G2 Nx=1 selft=0
Xq1_8 a a VSS VSS npn13G2 Nx=1 selft=0
Xq2_1 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_2 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_3 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_4 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_5 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_6 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_7 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_8 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_9 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_10 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_11 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_12 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_13 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_14 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_15 c c VSS VSS npn13G2 Nx=10 selft=0
Xq2_16 c c VSS VSS npn13G2 Nx=10 selft=0
Xra1 a na1 VSS rhigh w=0.5u l=50u
Xra2 na1 na2 VSS rhigh w=0.5u l=50u
Xra3 na2 na3 VSS rhigh w=0.5u l=50u
Xra4 na3 na4 VSS rhigh w=0.5u l=50u
Xra5 na4 na5 VSS rhigh w=0.5u l=50u
Xra6 na5 na6 VSS rhigh w=0.5u l=50u
Xra7 na6 na7 VSS rhigh w=0.5u l=50u
Xra8 na7 na8 VSS rhigh w=0.5u l=50u
Xra9 na8 ta VSS rhigh w=0.5u l=50u
Xrb1 ta ma1 VSS rhigh w=0.5u l=50u
Xrb2 ma1 ma2 VSS rhigh w=0.5u l=50u
Xrb3 ma2 ma3 VSS rhigh w=0.5u l=50u
Xrb4 ma3 ma4 VSS rhigh w=0.5u l=50u
Xrb5 ma4 ma5 VSS rhigh w=0.5u l=50u
Xrb6 ma5 ma6 VSS rhigh w=0.5u l=50u
Xrb7 ma6 VSS VSS rhigh w=0.5u l=50u
Xrc1 b nb1 VSS rhigh w=0.5u l=50u
Xrc2 nb1 nb2 VSS rhigh w=0.5u l=50u
Xrc3 nb2 nb3 VSS rhigh w=0.5u l=50u
Xrc4 nb3 nb4 VSS rhigh w=0.5u l=50u
Xrc5 nb4 nb5 VSS rhigh w=0.5u l=50u
Xrc6 nb5 nb6 VSS rhigh w=0.5u l=50u
Xrc7 nb6 nb7 VSS rhigh w=0.5u l=50u
Xrc8 nb7 nb8 VSS rhigh w=0.5u l=50u
Xrc9 nb8 tb VSS rhigh w=0.5u l=50u
Xrd1 tb mb1 VSS rhigh w=0.5u l=50u
Xrd2 mb1 mb2 VSS rhigh w=0.5u l=50u
Xrd3 mb2 mb3 VSS rhigh w=0.5u l=50u
Xrd4 mb3 mb4 VSS rhigh w=0.5u l=50u
Xrd5 mb4 mb5 VSS rhigh w=0.5u l=50u
Xrd6 mb5 mb6 VSS rhigh w=0.5u l=50u
Xrd7 mb6 VSS VSS rhigh w=0.5u l=50u
Xre1 b nc1 VSS rhigh w=0.5u l=50u
Xre2 nc1 c VSS rhigh w=0.5u l=50u
Xro1 VREF no1 VSS rhigh w=0.5u l=50u
Xro2 no1 no2 VSS rhigh w=0.5u l=50u
Xro3 no2 no3 VSS rhigh w=0.5u l=50u
Xro4 no3 VSS VSS rhigh w=0.5u l=50u

* amplifier
Xpt1 tail pg VRECT VRECT sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Xpi1_1 dn ta tail tail sg13_hv_pmos w=20u l=10u ng=1 as=12p ad=12p ps=41.2u pd=41.2u
Xpi2_1 g5 tb tail tail sg13_hv_pmos w=20u l=10u ng=1 as=12p ad=12p ps=41.2u pd=41.2u
Xpi1_2 dn ta tail tail sg13_hv_pmos w=20u l=10u ng=1 as=12p ad=12p ps=41.2u pd=41.2u
Xpi2_2 g5 tb tail tail sg13_hv_pmos w=20u l=10u ng=1 as=12p ad=12p ps=41.2u pd=41.2u
Xnl1 dn dn VSS VSS sg13_hv_nmos w=20u l=10u ng=1 as=12p ad=12p ps=41.2u pd=41.2u
Xnl2 g5 dn VSS VSS sg13_hv_nmos w=20u l=10u ng=1 as=12p ad=12p ps=41.2u pd=41.2u
Xn5_1 pg g5 s51 VSS sg13_hv_nmos w=12u l=2u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u
Xr511 s51 r51n1 VSS rhigh w=0.5u l=50u
Xr512 r51n1 VSS VSS rhigh w=0.5u l=50u
Xcc gz VSS cap_cmim w=20u l=20u
Xrz1 g5 rzn1 VSS rhigh w=0.5u l=50u
Xrz2 rzn1 rzn2 VSS rhigh w=0.5u l=50u
Xrz3 rzn2 rzn3 VSS rhigh w=0.5u l=50u
Xrz4 rzn3 rzn4 VSS rhigh w=0.5u l=50u
Xrz5 rzn4 rzn5 VSS rhigh w=0.5u l=50u
Xrz6 rzn5 rzn6 VSS rhigh w=0.5u l=50u
Xrz7 rzn6 rzn7 VSS rhigh w=0.5u l=50u
Xrz8 rzn7 gz VSS rhigh w=0.5u l=50u
Xcpg VRECT pg cap_cmim w=20u l=20u
Xcta a ta cap_cmim w=18u l=18u
Xctb b tb cap_cmim w=18u l=18u

* start-up
Xnb1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb2 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb3 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb4 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb5 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb6 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb7 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnb8 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xqd1 qc a VSS VSS npn13G2 Nx=1 selft=0
Xqd2 qc a VSS VSS npn13G2 Nx=1 selft=0
Xqd3 qc a VSS VSS npn13G2 Nx=1 selft=0
Xqd4 qc a VSS VSS npn13G2 Nx=1 selft=0
Xncs qp tail qc VSS sg13_hv_nmos w=10u l=1u ng=1 as=6p ad=6p ps=21.2u pd=21.2u
Xpqd qp qp VRECT VRECT sg13_hv_pmos w=10u l=2u ng=1 as=6p ad=6p ps=21.2u pd=21.2u
Xpqe en qp VRECT VRECT sg13_hv_pmos w=10u l=2u ng=1 as=6p ad=6p ps=21.2u pd=21.2u
Xnlk en IBIAS VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xcen en VSS cap_cmim w=5u l=5u
Xpi enb en VRECT VRECT sg13_hv_pmos w=1u l=1u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xni enb en VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xrh1 VRECT rhn1 VSS rhigh w=0.5u l=50u
Xrh2 rhn1 rhn2 VSS rhigh w=0.5u l=50u
Xrh3 rhn2 rhn3 VSS rhigh w=0.5u l=50u
Xrh4 rhn3 hs VSS rhigh w=0.5u l=50u
Xph g5 en hs VRECT sg13_hv_pmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xnr g5 g5 rr VSS sg13_hv_nmos w=24u l=2u ng=1 as=14.4p ad=14.4p ps=49.2u pd=49.2u
Xrrd1 rr r VSS rhigh w=0.5u l=50u
Xnsw r enb VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xnpg pg enb pgs VSS sg13_hv_nmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xrpg1 pgs rpgn1 VSS rhigh w=0.5u l=50u
Xrpg2 rpgn1 rpgn2 VSS rhigh w=0.5u l=50u
Xrpg3 rpgn2 rpgn3 VSS rhigh w=0.5u l=50u
Xrpg4 rpgn3 rpgn4 VSS rhigh w=0.5u l=50u
Xrpg5 rpgn4 rpgn5 VSS rhigh w=0.5u l=50u
Xrpg6 rpgn5 rpgn6 VSS rhigh w=0.5u l=50u
Xrpg7 rpgn6 rpgn7 VSS rhigh w=0.5u l=50u
Xrpg8 rpgn7 rpgn8 VSS rhigh w=0.5u l=50u
Xrpg9 rpgn8 rpgn9 VSS rhigh w=0.5u l=50u
Xrpg10 rpgn9 rpgn10 VSS rhigh w=0.5u l=50u
Xrpg11 rpgn10 rpgn11 VSS rhigh w=0.5u l=50u
Xrpg12 rpgn11 VSS VSS rhigh w=0.5u l=50u
.ends bandgap
