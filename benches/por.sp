por: reset release on a rail ramp, with the reference and bandgap up first
.csparam rampc={ramp}
.param ramp=10u
.param t0=40u

* VRECT up in 1 us and held at 1.3 v, the lowest level the blocks must work at
Vrect vrsrc 0 pwl(0 0 1u 1.3)
Rrect vrsrc VRECT 100
* rail from 0 to 1.2 v over ramp, starting once VREF has settled
Vdd vddsrc 0 pwl(0 0 {t0} 0 {t0+ramp} 1.2)
Rdd vddsrc VDD 100
Cdd VDD 0 20p

Xref VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG 0 reference
Xbg VRECT IB_BG VREF 0 bandgap
Xpor VDD VRECT VREF IB_POR RST_N 0 por

* the other bias outputs into their blocks' input diodes
XdR IB_REG IB_REG 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdL IB_LIM IB_LIM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdD IB_DEM IB_DEM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cvref VREF 0 2p
Crst RST_N 0 10f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(rst_n) v(vref)
let tstop = 40e-6 + rampc + 10e-6
let tmax = rampc/2000
tran $&tmax $&tstop 0 $&tmax
meas tran vref_at_ramp find v(vref) at=40e-6
set wr_singlescale
set wr_vecnames
wrdata por.dat v(vdd) v(rst_n)
.endc
.end
