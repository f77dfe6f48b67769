demod_edge: the demodulator alone, reader dips on VRECT as at 3 V field with 1 us ramps, the chain's pattern
.include ../cells/reference.spice

* VRECT before and in a dip at 3 V field, tt (chain)
.param vhigh=1.87
.param vlow=1.40

* reader: 1 us ramps centred on the bit edges, bit time 9.4395 us, bits 1 0 1 0 0 0 1 0 from 40 us
Venv env 0 pwl(0 0 1u 1 48.9395u 1 49.9395u 0 58.3791u 0 59.3791u 1 67.8186u 1 68.8186u 0
+ 96.1372u 0 97.1372u 1 105.5767u 1 106.5767u 0 115.0162u 0 116.0162u 1)
Bvrect vrsrc 0 v = vlow + (vhigh-vlow)*v(env)
Rvrect vrsrc VRECT 100

* rail from the regulator with its load capacitor
Vdd vddsrc 0 pwl(0 0 2u 0 7u 1.2)
Rdd vddsrc VDD 100
Cdd VDD 0 20p

* reset released at 12 us through 10 kohm
Vrst rstsrc 0 pwl(0 0 12u 0 12.1u 1.2)
Rrst rstsrc RST_N 10k

* the bias from the reference, the other outputs into their blocks' input diodes
Xref VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG 0 reference
XdR IB_REG IB_REG 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdL IB_LIM IB_LIM 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdP IB_POR IB_POR 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XdB IB_BG IB_BG 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XwB IB_DEM 0 cparasitic c=20f

* the limiter's copy output on ISENSE, off while the limiter is idle below 3.6 V field
XrY VRECT Y 0 rhigh w=0.5u l=308u b=0
XrCc VRECT SCc 0 rhigh w=0.5u l=296u b=0
XmC3c ISENSE Y SCc SCc sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XwS ISENSE 0 cparasitic c=50f

Xdut VRECT ISENSE 0 VDD IB_DEM RST_N DOUT 0 ask_demod

* DOUT into one gate of the digital core
XgP DOUTB DOUT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XgN DOUTB DOUT 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XwO DOUT 0 cparasitic c=5f

.control
set num_threads=1
* klu: with the extracted netlist's small couplings between resistor joints, Sparse takes eight times as long
option reltol=1e-3 klu
* 1 tohm from every node: the extracted resistor bodies are floating nets, and the operating point fell back to a transient
option rshunt=1e12
save v(env) v(vrect) v(vdd) v(dout) v(rst_n)
tran 10n 125u 0 20n
linearize v(env) v(vrect) v(vdd) v(dout) v(rst_n)
set wr_singlescale
set wr_vecnames
wrdata demod.dat v(env) v(vrect) v(vdd) v(dout) v(rst_n)
.endc
.end
