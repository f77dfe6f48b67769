model_settle: the front end brought up in the field's dc equivalent, the starting state of model_frontend

* tank's parallel resistance, from the coil model's 1.5 uH and 4.26 Ohm
.param rp={(2*3.141592653589793*13.56e6*1.5u)**2/4.26}

* field at the coil pins, LB at its peak and LA on VSS
* the load on the tank is the fundamental of each block's current: twice the mean for the bridge's
* short pulses and 4/pi of it for the shunt's half waves; with twice the mean for the shunt too, the
* trim settled 0.13 V away from where the carrier puts it (tt, 12 V)
Vfield field 0 pwl(0 0 1u {vt})
Bpin LB 0 v = v(field) - rp*(2*i(Vbridge) + 4/3.141592653589793*i(Vshunt))
Vbridge LB bridge 0
Vshunt LB shunt 0
Vla LA 0 0

Xrect LA bridge VRECT 0 rectifier
Xlim LA shunt VRECT VREF IB_LIM ISENSE 0 limiter

* bias and reference
Xref VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG 0 reference
Xbg VRECT IB_BG VREF 0 bandgap

* rail and reset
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

* digital core
Bload VDD 0 i = 50u*tanh(max(v(vdd), 0)/0.1)
Ccore VDD 0 20p
Cdout DOUT 0 5f

.control
set num_threads=1
* a 10 ns step bound: with a bound of 100 ns, under gear or the trapezoidal rule, runs at some corners
* and fields stopped with a time step too small at the bandgap's q1
* the front end settles in about 45 us from the field's step, as in the chain's power-up
option reltol=1e-4 klu rshunt=1e12
tran 10n 60u 55u 10n
set filetype=ascii
write settle.raw all
.endc
.end
