bandgap_cpu: reference and bandgap for 15 us at the chain's 2 ns step
* VRECT ramps to 2 V in 1 us and carries the 0.23 V p-p carrier ripple
vsup sup 0 pwl(0 0 1u 2.0)
vrip rip sup sin(0 0.115 13.56meg 1u 0 0)
rsup rip VRECT 10

Xref VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG 0 reference
Xbg VRECT IB_BG VREF 0 bandgap

* bias outputs into their blocks' input diodes
XdR IB_REG IB_REG 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdL IB_LIM IB_LIM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdD IB_DEM IB_DEM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdP IB_POR IB_POR 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cvref VREF 0 2p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vref)
tran 2n 15u 0 2n uic
meas tran vref_v find v(vref) at=15u
rusage totiter
.endc
.end
