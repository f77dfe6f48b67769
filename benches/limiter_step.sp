limiter load step and reader dip
.param fc=13.56e6 mdip=0.818 tbit=9.44u

xrect LA LB VRECT 0 rectifier
vsa LA shuntA 0
vsb LB shuntB 0
vsupply VRECT supply 0
xdut shuntA shuntB supply VREF IBIAS ISENSE VDD DOUT 0 limiter

* coil and reader, a dip of one bit from 70 us
* the bias and VREF are up from the start here, unlike in the chip, and the trim takes well over 30 us
* to recover from what it integrated while VRECT rose, so the dip and the step wait for it; with the
* dip at 40 us, fast_hot and slow_cold read it 6 mV low and 4 mV high
Ve env 0 pwl(0 0 1u 1 70u 1 71u {mdip} {71u+tbit} {mdip} {72u+tbit} 1)
Be emf LB v = {vt/30}*v(env)*sin(2*3.14159265*fc*time)
Rs emf n1 4.26
Ls n1 LA 1.5u
Cc LA LB 92p

* DOUT as the demodulator gives it, low from 0.5 us after the middle of the dip's fall to 0.5 us after
* the middle of its rise (the chain at 12 V), on the rail's level through the buffer's resistance
Vdd vddsrc 0 1.2
Rdd vddsrc VDD 1k
Vdout doutsrc 0 pwl(0 1.2 71u 1.2 71.02u 0 {72u+tbit} 0 {72.02u+tbit} 1.2)
Rdout doutsrc DOUT 1k
Cdout DOUT 0 5f

* bandgap output and bias from the reference
Vref_src ref_src 0 0.6
Rref ref_src VREF 10k
Cref VREF 0 2p
Ibias VRECT IBIAS 1u
Rbias VRECT IBIAS 100meg

* regulator and chip load with a 0.3 mA step from 90 us to 100 us
* the load collapses below 0.5 V as the regulator does, so the operating point at zero field is sane
Bload VRECT 0 i = 70u*tanh(max(v(VRECT), 0)/0.2)
Istep VRECT 0 pwl(0 0 90u 0 90.1u 0.3m 100u 0.3m 100.1u 0)

* demodulator summing node
Vis ISENSE isn 0
Xrsum isn sum 0 rppd w=1u l=390u
Vsum sum 0 0.5
Csum isn 0 1p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vrect) v(isn) v(la) v(lb) i(vis) i(vsa) i(vsb) i(vsupply)
tran 1n 102u 0 1n

let coil = abs(v(la) - v(lb))
meas tran coil_peak_v max coil from=0 to=90u
meas tran coil_step_peak_v max coil from=90u to=102u
* the dip is taken between ripple minima, before and during, so the carrier ripple does not add to it
meas tran vrect_set_v avg v(vrect) from=66u to=70u
meas tran vrect_set_min_v min v(vrect) from=66u to=70u
meas tran vrect_dip_min_v min v(vrect) from=70u to=84u
let vrect_dip_mv = 1e3*(vrect_set_min_v - vrect_dip_min_v)
meas tran vrect_step_set_v avg v(vrect) from=87u to=90u
meas tran vrect_min_v min v(vrect) from=90u to=102u

* isense and the shunt current that it copies, before and during the dip
let ishunt = i(vsa) + i(vsb)
meas tran shunt_avg avg ishunt from=66u to=70u
meas tran isense_avg avg i(vis) from=66u to=70u
meas tran isense_dip_avg avg i(vis) from=74u to=80u
let shunt_ma = shunt_avg*1e3
let isense_ua = isense_avg*1e6
let isense_dip_ua = isense_dip_avg*1e6
let copy_ratio = shunt_avg/isense_avg
let isense_dip_pct = 100*(isense_avg - isense_dip_avg)/isense_avg
print vrect_dip_mv shunt_ma isense_ua isense_dip_ua copy_ratio isense_dip_pct

* supply current of the block itself, isense and the bias input excluded
let iown = i(vsupply) - i(vis)
meas tran iown_avg avg iown from=66u to=70u
let supply_ua = iown_avg*1e6
print supply_ua

* delay from the middle of the envelope ramp (70.5 us) to half the fall at the summing node
meas tran node_high avg v(isn) from=66u to=70u
meas tran node_low avg v(isn) from=74u to=80u
let node_half = (node_high + node_low)/2
meas tran node_half_t when v(isn)=node_half fall=1 from=70u
let isense_delay_us = (node_half_t - 70.5e-6)*1e6
print isense_delay_us
.endc
.end
