quiescent: current drawn from VRECT at 3 v field, unmodulated, less the rail load
.include ../top/rfid_afe.spice
.param fc=13.56e6

Venv env 0 pwl(0 0 1u 1)
Bemf emf LB v = {vt/30}*v(env)*sin(2*3.141592653589793*fc*time)
Rcoil emf c1 4.26
Lcoil c1 LA 1.5u
Ccoil LA LB 92p

* the rectifier and the rest of the front end, joined through an ammeter
Xrect LA LB VRECT 0 rectifier
Vsupply VRECT VRECTC 0
Xcore LA LB VRECTC VDD MOD RST_N DOUT CLK 0 afe_core

Vload VDD vl 0
Bload vl 0 i = 50u*tanh(max(v(vl), 0)/0.1)
Ccore VDD 0 20p
Cdout DOUT 0 5f
* CLK into the logic: the CLK pins of its two clock gates (sg13g2_lgcp_1, 4.94 ff each in the kit's
* typical library) and their wire
Cpins CLK 0 9.9f
Cwire CLK 0 10f
Vmod modsrc 0 0
Rmod modsrc MOD 1k

* averaged over 20 carrier periods once settled
.control
set num_threads=1
* klu: the extracted demodulator's small couplings between resistor joints slow sparse about eightfold
* trtol 15: the print step bounds the step at 2 ns, and the default trtol threw back a step at most clk edges
option reltol=1e-3 klu trtol=15
save i(vsupply) i(vload) v(vrect) @n.xrect.xmpr.nsg13_hv_pmos[ids]
tran 2n 60u 0 2n
let tend = 60e-6
let tbeg = tend - 20/13.56e6
meas tran isupply avg i(vsupply) from=$&tbeg to=$&tend
meas tran iload avg i(vload) from=$&tbeg to=$&tend
* the bridge's own threshold replica also runs from VRECT
let ireplica = abs(@n.xrect.xmpr.nsg13_hv_pmos[ids])
meas tran irep avg ireplica from=$&tbeg to=$&tend
let iq_ua = (isupply - iload + irep)*1e6
let isupply_ua = isupply*1e6
print iq_ua isupply_ua
.endc
.end
