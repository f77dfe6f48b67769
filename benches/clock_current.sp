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

* CLK into the logic: the CLK pins of its two clock gates (sg13g2_lgcp_1, 4.94 ff each in the kit's
* typical library) and their wire
Cpins CLK 0 9.9f
Cwire CLK 0 10f

* a second clock extractor beside the top level's, its supplies through ammeters
Vclkr VRECT VRECTC 0
Vclkd VDD VDDC 0
Xclk LA LB VRECTC VDDC 0 CLKB clock_extract

* digital core: 50 ua and 20 pf on the rail, one gate on DOUT
Bload VDD 0 i = 50u*tanh(max(v(vdd), 0)/0.1)
Ccore VDD 0 20p
Cdout DOUT 0 5f

* the budget's load on its CLK
Cclk CLKB 0 5f

* MOD held low through the driver's resistance
Vmod modsrc 0 0
Rmod modsrc MOD 1k

.control
set num_threads=1
* trtol 15: the print step bounds the step at 2 ns, and the default trtol threw back a step at most clk edges
option reltol=1e-3 klu trtol=15
save v(la) v(lb) v(clkb) v(vdd) v(rst_n) i(vclkr) i(vclkd)
tran 2n 40.6u 0 2n

let iclkr = i(vclkr)
let iclkd = i(vclkd)
set wr_singlescale
set wr_vecnames
let clk = v(clkb)
wrdata clock_current.dat v(la) v(lb) clk v(vdd) v(rst_n) iclkr iclkd
.endc
.end
