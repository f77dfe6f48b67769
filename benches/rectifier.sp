rectifier: forward and reverse charge of the bridge through the coil model, limiter on the coil, 70 ua load
.param fc=13.56e6

xrect LA LB VRECT 0 rectifier
xlim LA LB VRECT VREF IBIAS ISENSE VDD DOUT 0 limiter

* reader: field on with a 1 us ramp, no modulation
Venv env 0 pwl(0 0 1u 1)
Bemf emf LB v = {vt/30}*v(env)*sin(2*3.141592653589793*fc*time)
Rcoil emf c1 4.26
Lcoil c1 LA 1.5u
Ccoil LA LB 92p

* bandgap output and bias from the reference, through their source impedances
Vref_src ref_src 0 0.6
Rref ref_src VREF 10k
Cref VREF 0 2p
Ibias VRECT IBIAS 1u
Rbias VRECT IBIAS 100meg

* the chip on VRECT: 70 ua, collapsing below 0.5 v as the regulator does
Bload VRECT 0 i = 70u*tanh(max(v(vrect), 0)/0.2)

* the rail, and DOUT at the carrier's level on it, so the trim runs
Vdd vddsrc 0 1.2
Rdd vddsrc VDD 1k
Rdout VDD DOUT 10k

* the demodulator's summing resistor on ISENSE
Xrsum ISENSE sum 0 rppd w=0.5u l=1167u b=0
Vsum sum 0 0.5

.control
set num_threads=1
option reltol=1e-3
save v(vrect) v(la) v(lb) @n.xrect.xmpa.nsg13_hv_pmos[ids] @n.xrect.xmpb.nsg13_hv_pmos[ids]
* 60 us: at 12 V the limiter's trim still moves at 30 us, where the reverse share read up to 0.05 points high
tran 1n 60u 0 1n
* channel currents of the upper pair; the post script reads their direction from the pins
let ida = @n.xrect.xmpa.nsg13_hv_pmos[ids]
let idb = @n.xrect.xmpb.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata rect.dat v(vrect) v(la) v(lb) ida idb
.endc
.end
