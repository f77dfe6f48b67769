chain_first_bit: the chain with its pattern from 10 us, before the reset has let go
.include ../top/rfid_afe.spice

.param lo={(1-mi)/(1+mi)}
.param fc=13.56e6

* reader: emf vt/q behind the tag coil, 1 us envelope ramps centred on the bit edges
* bit time 128/fc = 9.4395 us, bits 1 0 1 0 0 0 1 0 from 10 us
* the reset lets go at 17 to 25 us over the corners and fields, within the first two bits
Venv env 0 pwl(0 0 1u 1 18.9395u 1 19.9395u {lo} 28.3791u {lo} 29.3791u 1 37.8186u 1 38.8186u {lo}
+ 66.1372u {lo} 67.1372u 1 75.5767u 1 76.5767u {lo} 85.0162u {lo} 86.0162u 1)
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
save v(env) v(la) v(lb) v(vrect) v(vdd) v(dout) v(rst_n)
* the measurement reads DOUT to half a bit time after the pattern's last edge (90.24 us)
tran 2n 90.5u 0 2n
let coil = abs(v(la)-v(lb))
meas tran coil_peak_v max coil
linearize v(env) v(vrect) v(vdd) v(dout) v(rst_n)
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(env) v(vrect) v(vdd) v(dout) v(rst_n)
.endc
.end
