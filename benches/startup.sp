startup: the front end from the field's dc equivalent, turned on at vt or raised to it from vstart
.include ../top/rfid_afe.spice
.param rp=3.83k
.param vstart=0
.param vfirst={vstart > 0 ? vstart : vt}

* field as seen from the bridge: vt behind 2 rp, the tank's 92 pF on the pin
* vstart 0 turns the field on at vt; otherwise it holds at vstart until the rail is up, then rises to vt in 10 us
vfield field 0 pwl(0 0 1u {vfirst} 45u {vfirst} 55u {vt})
rtank field tank {2*rp}
ctank tank 0 92p

* the bridge conducts at the carrier's peaks only (limiter_loop)
rpeak tank bridge 400
xrect bridge 0 vrect 0 rectifier
xcore tank 0 vrect vdd mod rst_n dout clk 0 afe_core

* digital core, MOD low, CLK into the logic's clock pins
* the load only draws once the rail is up, so a held-off rail is not pulled below VSS
bload vdd 0 i = 50u*tanh(max(v(vdd), 0)/0.1)
ccore vdd 0 20p
cdout dout 0 5f
cclk clk 0 19.9f
vmod modsrc 0 0
rmod modsrc mod 1k

.control
set num_threads=1
* the release of the regulator's hold, with the reference and bandgap still starting, put a nan into psp's
* newton iterate (log of a negative argument) in one run in ten at a 20 ns bound; 10 ns ran every run here
* rshunt: 1 tohm from each node, since the drawn demodulator's resistor bodies float
option method=trap reltol=1e-3 klu rshunt=1e12
save v(vdd) v(rst_n) v(vrect)
tran 5n 75u 0 10n

* from 40 us, when the front end has settled at every corner, through the rise and 20 us after it
meas tran rail_min_v min v(vdd) from=40u to=75u
meas tran rail_max_v max v(vdd) from=40u to=75u
meas tran rst_min min v(rst_n) from=40u to=75u
meas tran vrect_max_v max v(vrect) from=40u to=75u
meas tran vrect_v avg v(vrect) from=70u to=75u
let reset_released = rst_min gt 0.5*rail_min_v
print reset_released
.endc
.end
