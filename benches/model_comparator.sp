model_comparator: the schmitt trigger's thresholds and delay, its input driven through the differentiator's node
* the model's runner puts the front end's levels in as .param lines: vrect_fe, vdd_fe
* DIF is driven through 1 kOhm from a source about half the rail, where VL sits; the thresholds are read as v(dif) - v(vlf)

Vrect vrsrc 0 {vrect_fe}
Rvrect vrsrc VRECT 100
Vdd vddsrc 0 {vdd_fe}
Rdd vddsrc VDD 100
Cdd VDD 0 20p
Vrst rstsrc 0 {vdd_fe}
Rrst rstsrc RST_N 10k

* held for 30 us while the preset lets go, then triangles of +-80 mV at 16 and 64 mV/us
Vforce force 0 pwl(0 {vdd_fe/2-0.08} 30u {vdd_fe/2-0.08} 40u {vdd_fe/2+0.08} 50u {vdd_fe/2-0.08}
+ 52u {vdd_fe/2-0.08} 54.5u {vdd_fe/2+0.08} 56u {vdd_fe/2+0.08} 58.5u {vdd_fe/2-0.08})
Rforce force xdut.dif 1k

Xref VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG 0 reference
XdR IB_REG IB_REG 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdL IB_LIM IB_LIM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdP IB_POR IB_POR 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdB IB_BG IB_BG 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XwB IB_DEM 0 cparasitic c=20f

* the summing node at its own divider's level, no copy current
XwS ISENSE 0 cparasitic c=50f
Xdut VRECT ISENSE 0 VDD IB_DEM RST_N DOUT 0 ask_demod

XgP DOUTB DOUT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XgN DOUTB DOUT 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XwO DOUT 0 cparasitic c=5f

.control
set num_threads=1
option reltol=1e-3 klu
option rshunt=1e12
* 15 ns bound: at 20 ns one run in 147 (fast_hot, 3 V, seed 15) stopped on a time step too small as the latch flipped
tran 10n 60u 0 15n
let schmitt = v(xdut.dif) - v(xdut.vlf)
linearize schmitt v(dout)
set wr_singlescale
set wr_vecnames
wrdata model_comparator.dat schmitt v(dout)
.endc
.end
