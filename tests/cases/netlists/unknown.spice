.subckt bandgap VRECT IBIAS VREF VSS
Xq1 VREF VREF VSS VSS nokit_npn
.ends bandgap
