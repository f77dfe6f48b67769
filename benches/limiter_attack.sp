limiter attack at field turn-on with the reference at zero current
.param fc=13.56e6

xrect LA LB VRECT 0 rectifier
xdut LA LB VRECT VREF IBIAS ISENSE VDD DOUT 0 limiter

* coil and reader
Ve env 0 pwl(0 0 1u 1)
Be emf LB v = {vt/30}*v(env)*sin(2*3.14159265*fc*time)
Rs emf n1 4.26
Ls n1 LA 1.5u
Cc LA LB 92p

* reference, bandgap and rail not yet up, so DOUT too is at VSS
Rdd VDD 0 100k
Rdout DOUT 0 100k
Rref VREF 0 100k
Cref VREF 0 2p
Rbias IBIAS 0 100meg

* regulator and chip load, demodulator summing node
* the load collapses below 0.5 V as the regulator does, so the operating point at zero field is sane
Bload VRECT 0 i = 70u*tanh(max(v(VRECT), 0)/0.2)
Vsum sum 0 0.5
Xrsum ISENSE sum 0 rppd w=1u l=390u
Csum ISENSE 0 1p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(la) v(lb) v(vrect) v(xdut.g)
tran 1n 10u 0 1n
let coil = abs(v(la) - v(lb))
meas tran coil_peak_v max coil
meas tran vrect_peak_v max v(vrect)
meas tran vrect_end_v avg v(vrect) from=8u to=10u
meas tran gate_end_v avg v(xdut.g) from=8u to=10u
meas tran coil_end_v max coil from=8u to=10u
.endc
.end
