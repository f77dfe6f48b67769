clock_current: clock extractor's supply current at its field, CLK on 5 fF, from field turn-on
.include ../top/rfid_afe.spice

.param fc=13.56e6

* reader: emf vt/q behind the tag coil, on with a 1 us ramp, unmodulated
Venv env 0 pwl(0 0 1u 1)
Bemf emf LB v = {vt/30}*v(env)*sin(2*3.141592653589793*fc*time)
Rcoil emf c1 4.26
Lcoil c1 LA 1.5u
Ccoil LA LB 92p

Xdut LA LB VRECT VDD MOD RST_N DOUT CLK 0 rfid_afe

* digital core: 50 ua and 20 pf on the rail, one gate on DOUT
Bload VDD 0 i = 50u*tanh(max(v(vdd), 0)/0.1)
Ccore VDD 0 20p
Cdout DOUT 0 5f

* the budget's load on CLK
Cclk CLK 0 5f

* MOD held low through the driver's resistance
Vmod modsrc 0 0
Rmod modsrc MOD 1k

.control
set num_threads=1
option reltol=1e-3 klu
* the extractor draws from the rail alone, through the sources of its four pmos (VRECT is not wired
* inside it), so their drain currents sum to its supply current
save v(la) v(lb) v(clk) v(vdd) v(rst_n) @n.xdut.xcore.xclk.xmks.nsg13_lv_pmos[ids] @n.xdut.xcore.xclk.xmkr.nsg13_lv_pmos[ids] @n.xdut.xcore.xclk.xmop.nsg13_lv_pmos[ids] @n.xdut.xcore.xclk.xmdp.nsg13_lv_pmos[ids]
tran 2n 40.6u 0 2n
let iclkd = abs(@n.xdut.xcore.xclk.xmks.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcore.xclk.xmkr.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcore.xclk.xmop.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcore.xclk.xmdp.nsg13_lv_pmos[ids])
set wr_singlescale
set wr_vecnames
wrdata clock_current.dat v(la) v(lb) v(clk) v(vdd) v(rst_n) iclkd
.endc
.end
