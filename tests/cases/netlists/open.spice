.subckt bandgap VRECT IBIAS VREF VSS
Xr1 VRECT VREF VSS rppd w=0.5u l=10u b=0
