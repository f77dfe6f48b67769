por_late: the rail is up before the reference has started, so the reset must wait for bias and VREF
.param tbias=30u

Vrect vrsrc 0 pwl(0 0 1u 1.3)
Rrect vrsrc VRECT 100
* rail ramps at 5 us, as if nothing held the regulator off
Vdd vddsrc 0 pwl(0 0 5u 0 15u 1.2)
Rdd vddsrc VDD 100
Cdd VDD 0 20p

* the reference's outputs, at zero current until tbias, then 1 ua through their mirrors' resistance
Ipor VRECT IB_POR pwl(0 0 {tbias} 0 {tbias+1u} 1u)
Rpor VRECT IB_POR 100meg
Ibg VRECT IB_BG pwl(0 0 {tbias} 0 {tbias+1u} 1u)
Rbg VRECT IB_BG 100meg

Xbg VRECT IB_BG VREF 0 bandgap
Xpor VDD VRECT VREF IB_POR RST_N 0 por
Cvref VREF 0 2p
Crst RST_N 0 10f

.control
set num_threads=1
option reltol=1e-3
save v(vdd) v(rst_n) v(vref)
tran 10n 80u 0 20n
meas tran rst_before max v(rst_n) from=5u to=30u
meas tran t_release when v(rst_n)=0.6 rise=1
let release_after_bias_us = (t_release - 30e-6)*1e6
print release_after_bias_us
.endc
.end
