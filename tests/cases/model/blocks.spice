* two blocks for the held-node tests
.subckt inner A B VSS
XrA A MID VSS rppd w=0.5u l=10u
XrB MID B VSS rhigh w=0.5u l=10u
XcM B VSS cap_cmim w=5u l=5u
.ends inner
.subckt outer IN OUT VSS
Xi IN OUT VSS inner
XmN OUT IN VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XrT IN TAP VSS rppd w=0.5u l=10u
.ends outer
