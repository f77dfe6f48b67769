reference_startup: reference and bandgap from a VRECT ramp to 1.3 v
.csparam rampc={ramp}
.param ramp=1u

Vrect vrsrc 0 pwl(0 0 {ramp} 1.3)
Rrect vrsrc VRECT 100

Xref VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG 0 reference
Xbg VRECT IB_BG VREF 0 bandgap

* bias outputs into their blocks' input diodes; one read through an ammeter
Vsense IB_REG ibr 0
XdR ibr ibr 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdL IB_LIM IB_LIM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdD IB_DEM IB_DEM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdP IB_POR IB_POR 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cvref VREF 0 2p

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vsense) v(vref)
let tstop = rampc + 50e-6
let tmax = rampc/200 + 50e-9
tran $&tmax $&tstop 0 $&tmax
meas tran iref find i(vsense) at=$&tstop
meas tran vref find v(vref) at=$&tstop
let iref_ua = iref*1e6
let vref_ratio = vref/0.6
print iref_ua vref_ratio
.endc
.end
