model_frontend: the front end's blocks from field turn-on through a run of reader zeros and the ones after it
* the model's runner puts in these .param lines: dip (start of the reader's fall), zeros (the dip's bit times) and stop
* the blocks that make and read the summing node, without the clock extractor and the load switches

.param lo={(1-mi)/(1+mi)}
.param fc=13.56e6
.csparam run_stop={stop}

* reader: emf vt/q behind the tag coil, 1 us envelope ramps, the dip where the chain's first fall is
Venv env 0 pwl(0 0 1u 1 {dip} 1 {dip+1u} {lo} {dip+zeros*128/fc} {lo} {dip+zeros*128/fc+1u} 1)
Bemf emf LB v = {vt/30}*v(env)*sin(2*3.141592653589793*fc*time)
Rcoil emf c1 4.26
Lcoil c1 LA 1.5u
Ccoil LA LB 92p

* coil side
Xrect LA LB VRECT 0 rectifier
Xlim LA LB VRECT VREF IB_LIM ISENSE VDD DOUT 0 limiter

* bias and reference
Xref VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG 0 reference
Xbg VRECT IB_BG VREF 0 bandgap

* rail and reset: the regulator is VRECT's load, and it and the reset make VDD and RST_N
Xreg VRECT VREF IB_REG VDD 0 regulator
Xpor VDD VRECT VREF IB_POR RST_N 0 por

Xdem VRECT ISENSE VREF VDD IB_DEM RST_N DOUT 0 ask_demod

* wire loads between blocks, as in the top level
XwV VREF 0 cparasitic c=60f
XwI ISENSE 0 cparasitic c=30f
XwB1 IB_REG 0 cparasitic c=20f
XwB2 IB_LIM 0 cparasitic c=20f
XwB3 IB_DEM 0 cparasitic c=20f
XwB4 IB_POR 0 cparasitic c=20f
XwB5 IB_BG 0 cparasitic c=20f
XwD VDD 0 cparasitic c=200f

* digital core: 50 ua and 20 pf on the rail, one gate on DOUT
Bload VDD 0 i = 50u*tanh(max(v(vdd), 0)/0.1)
Ccore VDD 0 20p
Cdout DOUT 0 5f

.control
set num_threads=1
* klu: the extracted demodulator's small couplings between resistor joints slow sparse about eightfold
* trtol 15: the print step bounds the step at 2 ns, and the default trtol threw back a step at most edges
option reltol=1e-3 klu trtol=15
save v(env) v(vrect) v(isense) v(xlim.y) v(xlim.fb) v(xdem.dif) v(xdem.vlf) v(vdd) v(dout) @n.xlim.xmc3c.nsg13_hv_pmos[ids]
tran 2n $&run_stop 0 2n
linearize v(env) v(vrect) v(isense) v(xlim.y) v(xlim.fb) v(xdem.dif) v(xdem.vlf) v(vdd) v(dout) @n.xlim.xmc3c.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata frontend.dat v(env) v(vrect) v(isense) v(xlim.y) v(xlim.fb) v(xdem.dif) v(xdem.vlf) v(vdd) v(dout) @n.xlim.xmc3c.nsg13_hv_pmos[ids]
.endc
.end
