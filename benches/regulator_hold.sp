regulator_hold: the soft start's hold decision against IBIAS, swept up and then down, VRECT held
.param vrect=2.0
.csparam vrectc={vrect}

Vrect vrsrc 0 {vrect}
Rrect vrsrc VRECT 10
Vref ref_src 0 0.6
Rref ref_src VREF 10k
Ib VRECT IBIAS 0
Xdut VRECT VREF IBIAS VDD 0 regulator
Rload VDD 0 24k
Ccore VDD 0 20p

.control
set num_threads=1
option klu
let half = vrectc/2
save v(xdut.holdn)

* release on the way up, hold again on the way down, where holdn crosses half of VRECT
dc Ib 0 1.5u 2n
meas dc release when v(xdut.holdn)=$&half rise=1
let release_ua = release*1e6
print release_ua
dc Ib 1.5u 0 -2n
meas dc rehold when v(xdut.holdn)=$&half fall=1
let rehold_ua = rehold*1e6
print rehold_ua
.endc
.end
