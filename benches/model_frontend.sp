model_frontend: the front end through one reader dip of a bit time, for the demodulator model
.include ../top/rfid_afe.spice

.param lo={(1-mi)/(1+mi)}
.param fc=13.56e6

* reader: emf vt/q behind the tag coil, a dip of one bit time where the chain's pattern has its first
* fall; at slow_cold the demodulator's preset lets go near 54 us, and the schmitt input is within 4 mV
* of its level only from about 68 us, so the dip cannot come earlier
Venv env 0 pwl(0 0 1u 1 68.9395u 1 69.9395u {lo} 78.3791u {lo} 79.3791u 1)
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
save v(env) v(vrect) v(xdut.xcore.isense) v(xdut.xcore.xlim.y) v(xdut.xcore.xdem.dif) v(xdut.xcore.xdem.vlf) v(vdd) v(dout) @n.xdut.xcore.xlim.xmc3c.nsg13_hv_pmos[ids]
tran 2n 87u 0 2n
linearize v(env) v(vrect) v(xdut.xcore.isense) v(xdut.xcore.xlim.y) v(xdut.xcore.xdem.dif) v(xdut.xcore.xdem.vlf) v(vdd) v(dout) @n.xdut.xcore.xlim.xmc3c.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata frontend.dat v(env) v(vrect) v(xdut.xcore.isense) v(xdut.xcore.xlim.y) v(xdut.xcore.xdem.dif) v(xdut.xcore.xdem.vlf) v(vdd) v(dout) @n.xdut.xcore.xlim.xmc3c.nsg13_hv_pmos[ids]
.endc
.end
