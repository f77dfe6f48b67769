quiescent_logic: current drawn from VRECT at 3 v field, unmodulated, less the rail load, with the answer logic idle as the kit's transistor cells
.include ../top/rfid_afe.spice
.include ../build/logic/answer_cells.spice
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

* the answer logic on the rail through an ammeter, clocked by the extractor, TX_EN, TXD and MOD low
* MODX drives the kit buffer that will drive the load switches, here on its wire alone
Vlogic VDD VDDL 0
Xlogic CLK RST_N TX_EN TXD MODL MODXL ETU VDDL 0 answer
XtE TX_EN VDDL 0 sg13g2_tielo
XtD TXD VDDL 0 sg13g2_tielo
XtM MODL VDDL 0 sg13g2_tielo
XbufM MODX MODXL VDDL 0 sg13g2_buf_2
XwC CLK 0 cparasitic c=10f
XwM MODX 0 cparasitic c=30f
Cetu ETU 0 5f

Vload VDD vl 0
Bload vl 0 i = 50u*tanh(max(v(vl), 0)/0.1)
Ccore VDD 0 20p
Cdout DOUT 0 5f
Vmod modsrc 0 0
Rmod modsrc MOD 1k

* averaged over 20 carrier periods once settled
.control
set num_threads=1
* klu: the extracted demodulator's small couplings between resistor joints slow sparse about eightfold
* 0.5 ns and trtol 15: with the kit's cells on the rail, runs at 2 and 1 ns, and at 0.5 ns with the default
* trtol, stopped with a time step too small between 18 and 44 us; a copy without the tie cells' ammeter and the
* modx buffer ran through once on an earlier extractor, and this deck stops at 19.6 us on the present one
option reltol=1e-3 klu trtol=15
save i(vsupply) i(vload) i(vlogic) v(vrect) @n.xrect.xmpr.nsg13_hv_pmos[ids]
tran 0.5n 60u 0 0.5n
let tend = 60e-6
let tbeg = tend - 20/13.56e6
meas tran isupply avg i(vsupply) from=$&tbeg to=$&tend
meas tran iload avg i(vload) from=$&tbeg to=$&tend
meas tran ilogic avg i(vlogic) from=$&tbeg to=$&tend
* the bridge's own threshold replica also runs from VRECT
let ireplica = abs(@n.xrect.xmpr.nsg13_hv_pmos[ids])
meas tran irep avg ireplica from=$&tbeg to=$&tend
let iq_ua = (isupply - iload + irep)*1e6
let logic_ua = ilogic*1e6
print iq_ua logic_ua
.endc
.end
