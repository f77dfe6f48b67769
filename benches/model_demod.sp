model_demod: the demodulator at the front end's settled levels, small-signal gains, noise and the follower's slew
* the model's runner puts the front end's levels in as .param lines: vrect_fe, vsg_fe, vdd_fe

* VRECT through the rectifier's source resistance, stepped by 0.5 V at 10 us for the slew
Vrect vrsrc 0 dc {vrect_fe} ac 1 pulse({vrect_fe} {vrect_fe+0.5} 10u 10n 10n 1 1)
Rvrect vrsrc VRECT 100

* the limiter's isense copy, its gate held at the front end's drive below VRECT
* the copy's two devices are put in from the limiter's own netlist by the runner
Vsg VRECT Y dc {vsg_fe}
XwS ISENSE 0 cparasitic c=50f
Iinj 0 ISENSE dc 0 ac 0

* rail from the regulator with its load capacitor, reset released
Vdd vddsrc 0 {vdd_fe}
Rdd vddsrc VDD 100
Cdd VDD 0 20p
Vrst rstsrc 0 {vdd_fe}
Rrst rstsrc RST_N 10k

* bias from the reference, the other outputs into their blocks' input diodes
Xref VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG 0 reference
XdR IB_REG IB_REG 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdL IB_LIM IB_LIM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdP IB_POR IB_POR 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdB IB_BG IB_BG 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XwB IB_DEM 0 cparasitic c=20f

Xdut VRECT ISENSE 0 VDD IB_DEM RST_N DOUT 0 ask_demod

* DOUT into one gate of the digital core
XgP DOUTB DOUT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XgN DOUTB DOUT 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XwO DOUT 0 cparasitic c=5f

.control
set num_threads=1
* sparse, since klu breaks .noise; 1 tohm from every node for the extracted resistor bodies
option rshunt=1e12
op
let summing_v = v(isense)
let peak_v = v(xdut.pk)
let lowpass_v = v(xdut.lp)
let schmitt_v = v(xdut.dif) - v(xdut.vlf)
let dout_v = v(dout)
print summing_v peak_v lowpass_v schmitt_v dout_v

* gains from VRECT, then the summing node's resistance to the copy current
ac dec 20 1k 1g
let divider = mag(v(isense))
let follower = mag(v(xdut.pk)/v(isense))
let lowpass = mag(v(xdut.lp)/v(xdut.pk))
let differentiator = mag((v(xdut.dif) - v(xdut.vlf))/v(xdut.lp))
set wr_singlescale
set wr_vecnames
wrdata model_ac.dat divider follower lowpass differentiator
alter vrect acmag = 0
alter iinj acmag = 1
ac dec 20 1k 1g
let summing_ohm = mag(v(isense))
wrdata model_summing.dat summing_ohm
alter iinj acmag = 0
alter vrect acmag = 1

* noise at the schmitt input from every device ahead of the comparator
noise v(xdut.dif, xdut.vlf) vrect dec 20 1k 1g
print onoise_total
setplot previous
wrdata model_noise.dat onoise_spectrum

* the follower's pull-up slew after a 0.2 V rise of the summing node
tran 5n 16u
let peak = v(xdut.pk)
wrdata model_slew.dat peak
.endc
.end
