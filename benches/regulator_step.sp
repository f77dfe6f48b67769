regulator load steps of 1 to 50 uA and back, 1 us and 100 ns edges
.param vrect=3.3

* VRECT from a stiff source, reference and bandgap up first
Vrect vrsrc 0 pwl(0 0 1u {vrect})
Rrect vrsrc VRECT 10
Xref VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG 0 reference
Xbg VRECT IB_BG VREF 0 bandgap
Xdut VRECT VREF IB_REG VDD 0 regulator

* the other bias outputs into their blocks' input diodes
XdL IB_LIM IB_LIM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdD IB_DEM IB_DEM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdP IB_POR IB_POR 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* digital core: 20 pf, and a load that wakes from 1 to 50 ua and sleeps again
* 1 us edges at 100 and 130 us, 100 ns edges at 160 and 190 us, once the soft start is over at slow_cold
Vwake wake 0 pwl(0 0 100u 0 101u 1 130u 1 131u 0 160u 0 160.1u 1 190u 1 190.1u 0)
Bload VDD 0 i = (1u + 49u*v(wake))*tanh(max(v(vdd), 0)/0.1)
Ccore VDD 0 20p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(wake) v(xdut.gate)
tran 5n 220u 0 20n
meas tran rail_rest_v avg v(vdd) from=90u to=100u
meas tran rail_min_v min v(vdd) from=100u to=160u
meas tran rail_max_v max v(vdd) from=100u to=160u
meas tran rail_min_100ns_v min v(vdd) from=160u to=220u
meas tran rail_max_100ns_v max v(vdd) from=160u to=220u
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(xdut.gate)
wrdata step.dat v(vdd) v(xdut.gate)
.endc
.end
