chain: reader field through the coil model into the front end, 8-bit pattern
.include ../top/rfid_afe.spice

.param lo={(1-mi)/(1+mi)}
.param fc=13.56e6

* reader: emf vt/q behind the tag coil, 1 us envelope ramps centred on the bit edges
* bit time 128/fc = 9.4395 us, eight bits from 40 us, first bit in the pattern's top bit
* 162 is 1 0 1 0 0 0 1 0; no earlier: at slow_cold, 12 v the trim and with it VRECT settle only near 40 us
.param pattern=162
.param bit=9.4395u
.param l1={lo+(1-lo)*(floor(pattern/128)-2*floor(pattern/256))}
.param l2={lo+(1-lo)*(floor(pattern/64)-2*floor(pattern/128))}
.param l3={lo+(1-lo)*(floor(pattern/32)-2*floor(pattern/64))}
.param l4={lo+(1-lo)*(floor(pattern/16)-2*floor(pattern/32))}
.param l5={lo+(1-lo)*(floor(pattern/8)-2*floor(pattern/16))}
.param l6={lo+(1-lo)*(floor(pattern/4)-2*floor(pattern/8))}
.param l7={lo+(1-lo)*(floor(pattern/2)-2*floor(pattern/4))}
.param l8={lo+(1-lo)*(pattern-2*floor(pattern/2))}
Venv env 0 pwl(0 0 1u 1 {40u-0.5u} 1 {40u+0.5u} {l1} {40u+bit-0.5u} {l1} {40u+bit+0.5u} {l2}
+ {40u+2*bit-0.5u} {l2} {40u+2*bit+0.5u} {l3} {40u+3*bit-0.5u} {l3} {40u+3*bit+0.5u} {l4}
+ {40u+4*bit-0.5u} {l4} {40u+4*bit+0.5u} {l5} {40u+5*bit-0.5u} {l5} {40u+5*bit+0.5u} {l6}
+ {40u+6*bit-0.5u} {l6} {40u+6*bit+0.5u} {l7} {40u+7*bit-0.5u} {l7} {40u+7*bit+0.5u} {l8}
+ {40u+8*bit-0.5u} {l8} {40u+8*bit+0.5u} 1)
Bemf emf LB v = {vt/30}*v(env)*sin(2*3.141592653589793*fc*time)
Rcoil emf c1 4.26
Lcoil c1 LA 1.5u
Ccoil LA LB 92p

Xdut LA LB VRECT VDD MOD RST_N DOUT CLK 0 rfid_afe

* digital core: 50 ua and 20 pf on the rail, one gate on DOUT
* the load only draws once the rail is up, so a held-off rail is not pulled below VSS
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
* klu: the extracted demodulator's small couplings between resistor joints slow sparse about eightfold
* trtol 15: the print step bounds the step at 2 ns, and the default trtol threw back a step at most clk edges
option reltol=1e-3 klu trtol=15
* the measurement reads DOUT to half a bit time after the pattern's last edge (120.24 us)
* dif, vlf, the trim's integrator and the preset's node show when the front end has settled
save v(env) v(la) v(lb) v(clk) v(vrect) v(vdd) v(dout) v(rst_n)
+ v(xdut.xcore.xdem.dif) v(xdut.xcore.xdem.vlf) v(xdut.xcore.xdem.rd) v(xdut.xcore.xlim.fb)
tran 2n 120.5u 0 2n
let coil = abs(v(la)-v(lb))
meas tran coil_peak_v max coil
set wr_singlescale
set wr_vecnames
* the clock on ngspice's own time points, judged against the coil's carrier
wrdata clock.dat v(la) v(lb) v(clk) v(vdd) v(rst_n)
linearize v(env) v(vrect) v(vdd) v(dout) v(rst_n) v(xdut.xcore.xdem.dif) v(xdut.xcore.xdem.vlf) v(xdut.xcore.xdem.rd) v(xdut.xcore.xlim.fb)
wrdata chain.dat v(env) v(vrect) v(vdd) v(dout) v(rst_n) v(xdut.xcore.xdem.dif) v(xdut.xcore.xdem.vlf) v(xdut.xcore.xdem.rd) v(xdut.xcore.xlim.fb)
.endc
.end
