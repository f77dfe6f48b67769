load_mod: MOD toggled at 847.5 khz once the front end is up
.include ../top/rfid_afe.spice
.param fc=13.56e6
.param fs={fc/16}

Venv env 0 pwl(0 0 1u 1)
Bemf emf LB v = {vt/30}*v(env)*sin(2*3.141592653589793*fc*time)
Rcoil emf c1 4.26
Lcoil c1 LA 1.5u
Ccoil LA LB 92p

Xdut LA LB VRECT VDD MOD RST_N DOUT CLK 0 rfid_afe
Bload VDD 0 i = 50u*tanh(max(v(vdd), 0)/0.1)
Ccore VDD 0 20p
Cdout DOUT 0 5f
* CLK into the logic: the CLK pins of its two clock gates (sg13g2_lgcp_1, 4.94 ff each in the kit's
* typical library) and their wire
Cpins CLK 0 9.9f
Cwire CLK 0 10f

* subcarrier from the digital core, 2 ns edges through its driver
Vmod modsrc 0 pulse(0 1.2 40u 2n 2n {0.5/fs-2n} {1/fs})
Rmod modsrc MOD 1k

.control
set num_threads=1
* klu: the extracted demodulator's small couplings between resistor joints slow sparse about eightfold
* trtol 15: the print step bounds the step at 2 ns, and the default trtol threw back a step at most clk edges
option reltol=1e-3 klu trtol=15
save v(la) v(lb) v(vrect) v(vdd) v(mod)
tran 2n 52u 0 2n
let coil = abs(v(la)-v(lb))

* coil peak over the last carrier period of the ninth on and off halves of the subcarrier
let sub = 16/13.56e6
let carrier = 1/13.56e6
let on_end = 40e-6 + 8.5*sub
let on_start = on_end - carrier
let off_end = 40e-6 + 9*sub
let off_start = off_end - carrier
meas tran coil_on max coil from=$&on_start to=$&on_end
meas tran coil_off max coil from=$&off_start to=$&off_end
* the rail and VRECT reach their lowest within 8 us of the first toggle, so 12 us of toggling covers them
meas tran vrect_min_v min v(vrect) from=40u to=52u
meas tran rail_min_v min v(vdd) from=40u to=52u
let mod_depth_pct = 100*(coil_off - coil_on)/coil_off
print mod_depth_pct
.endc
.end
