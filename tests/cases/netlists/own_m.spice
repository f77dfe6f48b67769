.subckt unit a b
Xr1 a b b rppd w=0.5u l=10u b=0
.ends unit
.subckt bandgap VRECT IBIAS VREF VSS
Xu1 VRECT VREF unit m=2
.ends bandgap
