.subckt bandgap VRECT IBIAS VREF VSS
R1 VRECT VREF 1meg
.ends bandgap
