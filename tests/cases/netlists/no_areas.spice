.subckt bandgap VRECT IBIAS VREF VSS
Xm1 VREF IBIAS VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ps=2.68u
.ends bandgap
