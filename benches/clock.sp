clock: carrier clock from field turn-on and through an 8% and a 14% reader dip
.include ../top/rfid_afe.spice

.param fc=13.56e6
.param lo8={0.92/1.08}
.param lo14={0.86/1.14}

* reader: emf vt/q behind the tag coil, on with a 1 us ramp
* the reset releases by 35 us at 3 and 12 V field at every corner, so the dips start at 41 us, a bit time low each
* between 1 us ramps centred on the edges
Venv env 0 pwl(0 0 1u 1 41.5u 1 42.5u {lo8} 50.9395u {lo8} 51.9395u 1 53.5u 1 54.5u {lo14} 62.9395u {lo14} 63.9395u 1)
Bemf emf LB v = {vt/30}*v(env)*sin(2*3.141592653589793*fc*time)
Rcoil emf c1 4.26
Lcoil c1 LA 1.5u
Ccoil LA LB 92p

Xdut LA LB VRECT VDD MOD RST_N DOUT CLK 0 rfid_afe

* digital core: 50 ua and 20 pf on the rail, one gate on DOUT
Bload VDD 0 i = 50u*tanh(max(v(vdd), 0)/0.1)
Ccore VDD 0 20p
Cdout DOUT 0 5f

* CLK into the logic: the CLK pins of its two clock gates (sg13g2_lgcp_1, 4.94 ff each in the kit's
* typical library) and their wire
Cpins CLK 0 9.9f
Cwire CLK 0 10f

* MOD held low through the driver's resistance
Vmod modsrc 0 0
Rmod modsrc MOD 1k

.control
set num_threads=1
* trtol 15: the print step bounds the step at 2 ns, and the default trtol threw back a step at most clk edges
option reltol=1e-3 klu trtol=15
save v(la) v(lb) v(clk) v(vdd) v(rst_n)
tran 2n 65u 0 2n

set wr_singlescale
set wr_vecnames
wrdata clock.dat v(la) v(lb) v(clk) v(vdd) v(rst_n)
.endc
.end
