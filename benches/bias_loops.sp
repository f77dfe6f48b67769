reference and bandgap loop gains, each broken by double injection with the other closed
.param vrect=1.3

Vrect vrsrc 0 {vrect}
Rrect vrsrc VRECT 10
Xref VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG 0 reference
Xbg VRECT IB_BG VREF 0 bandgap

* their loads: the regulator on VREF and one bias, the other blocks' bias diodes, wiring
Xreg VRECT VREF IB_REG VDD 0 regulator
Rrail VDD 0 24k
Cvref VREF 0 2p
XdL IB_LIM IB_LIM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdD IB_DEM IB_DEM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdP IB_POR IB_POR 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* each block's link is opened below and closed here through two ammeters, so both loops stay closed
* at dc; the v source injects a series voltage, the i source a shunt current
Vrout xref.x rbrk 0
Vrinj rbrk xref.xg 0 ac 0
Irinj 0 rbrk 0 ac 0
Vbout xbg.g5 bbrk 0
Vbinj bbrk xbg.g5l 0 ac 0
Ibinj 0 bbrk 0 ac 0

.control
set num_threads=1
option method=gear reltol=1e-4
alter @n.xref.xrl.nr1[l] = 1e3
alter @n.xbg.xrlink.nr1[l] = 1e3
* operating point from 100 us of transient after power-up: the dc solution fails at slow_cold and 1.3 v,
* and the core and the reference both have a state at zero current
optran 0 0 0 50n 100u 0
op
let vref_v = v(vref)
let core_x_v = v(xref.x)
print vref_v core_x_v

* reference: ac1 and ac2, bandgap: ac3 and ac4
alter @vrinj[acmag] = 1
ac dec 40 10 1g
let voltage_loop = -v(xref.x)/v(xref.xg)
alter @vrinj[acmag] = 0
alter @irinj[acmag] = 1
ac dec 40 10 1g
let current_loop = -i(vrout)/i(vrinj)
alter @irinj[acmag] = 0
alter @vbinj[acmag] = 1
ac dec 40 10 1g
let voltage_loop = -v(xbg.g5)/v(xbg.g5l)
alter @vbinj[acmag] = 0
alter @ibinj[acmag] = 1
ac dec 40 10 1g
let current_loop = -i(vbout)/i(vbinj)

* middlebrook's combination of the two injections
let tv = ac1.voltage_loop
let ti = ac2.current_loop
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(loop)
let phase = 180/pi*cph(loop)
set wr_singlescale
set wr_vecnames
wrdata reference_loop.dat gain phase
let tv = ac3.voltage_loop
let ti = ac4.current_loop
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(loop)
let phase = 180/pi*cph(loop)
wrdata bandgap_loop.dat gain phase
.endc
.end
