por_fall: the reset on a rail dip and on a slowly falling rail, after its release
* VRECT stays at 1.3 v, so only the rail check can see the dip and the fall

Vrect vrsrc 0 pwl(0 0 1u 1.3)
Rrect vrsrc VRECT 100
* rail up and down at 6 mv/us, so the filter's lag is alike both ways, with a dip to 0.7 v for 2 us between
Vdd vddsrc 0 pwl(0 0 40u 0 240u 1.2 260u 1.2 260.5u 0.7 262.5u 0.7 263u 1.2 310u 1.2 443.3u 0.4)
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
save v(vdd) v(rst_n)
tran 20n 450u 0 50n
set wr_singlescale
set wr_vecnames
wrdata por.dat v(vdd) v(rst_n)
.endc
.end
