quiescent: current drawn from VRECT at 3 v field, unmodulated, less the rail load
.include ../top/rfid_afe.spice
.include ../benches/answer_idle.spice
.param fc=13.56e6

Venv env 0 pwl(0 0 1u 1)
Bemf emf LB v = {vt/30}*v(env)*sin(2*3.141592653589793*fc*time)
Rcoil emf c1 4.26
Lcoil c1 LA 1.5u
Ccoil LA LB 92p

* the rectifier and the rest of the front end, joined through an ammeter
Xrect LA LB VRECT 0 rectifier
Vsupply VRECT VRECTC 0
Xcore LA LB VRECTC VDD MODX RST_N DOUT CLK 0 afe_core

* the logic on the rail through its own ammeter
* as the kit's transistor cells in this deck, the whole logic stops ngspice with a time step too small, so
* its idle output path stands in and answer_cells prints the clocked logic's own idle current
Vlogic VDD VDDL 0
Xdig CLK RST_N TX_EN TXD MOD MODX ETU VDDL 0 afe_digital

Vload VDD vl 0
Bload vl 0 i = 50u*tanh(max(v(vl), 0)/0.1)
Ccore VDD 0 20p
Cdout DOUT 0 5f
Vmod modsrc 0 0
Rmod modsrc MOD 1k
Vtx txsrc 0 0
Rtxen txsrc TX_EN 1k
Rtxd txsrc TXD 1k
Cclk CLK 0 5f
Cetu ETU 0 5f

* averaged over 20 carrier periods once settled
.control
set num_threads=1
* klu: the extracted demodulator's small couplings between resistor joints slow sparse about eightfold
option reltol=1e-3 klu
save i(vsupply) i(vload) i(vlogic) v(vrect) @n.xrect.xmpr.nsg13_hv_pmos[ids]
tran 2n 60u 0 2n
let tend = 60e-6
let tbeg = tend - 20/13.56e6
meas tran isupply avg i(vsupply) from=$&tbeg to=$&tend
meas tran iload avg i(vload) from=$&tbeg to=$&tend
meas tran ilogic avg i(vlogic) from=$&tbeg to=$&tend
* the bridge's own threshold replica also runs from VRECT
let ireplica = abs(@n.xrect.xmpr.nsg13_hv_pmos[ids])
meas tran irep avg ireplica from=$&tbeg to=$&tend
let iq_ua = (isupply - iload + irep)*1e6
let isupply_ua = isupply*1e6
let idle_path_ua = ilogic*1e6
print iq_ua isupply_ua idle_path_ua
.endc
.end
