cin: capacitance across LA and LB at 13.56 mhz, VRECT at its 3 v field level
* every block on the coil pins, the others stand as their supplies and bias

Vrect vrsrc 0 1.9
Rrect vrsrc VRECT 1k
Vdd vddsrc 0 1.2
Rdd vddsrc VDD 1k
Vref vrefsrc 0 0.6
Rref vrefsrc VREF 10k
Ibias VRECT IBL 1u
Rbias VRECT IBL 100meg
Cis ISENSE 0 1p
Ris ISENSE 0 300k

Xrect LA LB VRECT 0 rectifier
Xlim LA LB VRECT VREF IBL ISENSE VDD DOUT 0 limiter
* DOUT at the carrier's level, so the trim runs
Rdout vddsrc DOUT 10k
Xmod LA LB VRECT VDD MOD 0 load_mod
Xclk LA LB VRECT VDD 0 CLK clock_extract
Cclk CLK 0 20f
Vmod modsrc 0 0
Rmod modsrc MOD 1k

* differential drive, the pins kept near VSS at dc as the bridge holds them
Vin LA LB dc 0 ac 1
Rla LA 0 10meg

.control
set num_threads=1
* where the dc solution fails (slow_cold), ngspice's own 10 us fallback left the limiter's trim
* integrator at 0.91 V instead of near VRECT; 200 us of transient brings it there
optran 1 1 1 50n 200u 0
ac lin 1 13.56meg 13.56meg
let y = -i(vin)
let cin_pf = imag(y)/(2*3.141592653589793*13.56e6)*1e12
print cin_pf
.endc
.end
