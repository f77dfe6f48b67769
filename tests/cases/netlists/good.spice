.subckt bandgap VRECT IBIAS VREF VSS
Xm1 VREF IBIAS VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xr1 VRECT VREF VSS rppd w=0.5u l=10u b=0
Xc1 VREF VSS cap_cmim w=10u l=10u $ filter
.ends bandgap
