answer_cells: the answer logic as the kit's transistor cells, clocked by clock_extract from the coil at 3 v field
.include ../top/rfid_afe.spice
.include ../build/logic/answer_cells.spice
.param fc=13.56e6
.param bit={128/fc}
.param ton=8u

* reader: emf vt/q behind the tag coil, field on with a 1 us ramp
Venv env 0 pwl(0 0 1u 1)
Bemf emf LB v = {vt/30}*v(env)*sin(2*3.141592653589793*fc*time)
Rcoil emf c1 4.26
Lcoil c1 LA 1.5u
Ccoil LA LB 92p

* the coil side: bridge, load switches on MODX and the clock extractor
Xrect LA LB VRECT 0 rectifier
Xmod LA LB VRECT VDD MODX 0 load_mod
Xclk LA LB VRECT VDD 0 CLK clock_extract
Xdig CLK RST_N TX_EN TXD MOD MODX ETU VDD 0 afe_digital

* the chip on VRECT: 70 ua, collapsing below 0.5 v as the regulator does
Bchip VRECT 0 i = 70u*tanh(max(v(vrect), 0)/0.2)

* the rail in its place: the corner's supply behind 100 ohm, the regulator's output capacitor and the core's 20 pf
* the logic is the only block on it here, so the reset is the bench's, released at 3 us through 1k
Vrail rail 0 {vdd}
Rrail rail VDD 100
XcL VDD 0 cap_cmim w=258u l=258u
Ccore VDD 0 20p
Vrst rstsrc 0 pwl(0 0 3u 0 3.01u {vdd})
Rrst rstsrc RST_N 1k
Cetu ETU 0 5f
Vmod modsrc 0 0
Rmod modsrc MOD 1k

* the core's own registers launch TX_EN and TXD on CLK
* TX_EN for two and a half bit times, so it falls mid-bit; TXD low for the first data bit, high half a bit after the next ETU
Vden den 0 pwl(0 0 {ton} 0 {ton+2n} {vdd} {ton+2.5*bit} {vdd} {ton+2.5*bit+2n} 0)
Vdtxd dtxd 0 pwl(0 0 {ton+1.5*bit} 0 {ton+1.5*bit+2n} {vdd})
XfE TX_EN CLK den RST_N VDD 0 sg13g2_dfrbpq_1
XfD TXD CLK dtxd RST_N VDD 0 sg13g2_dfrbpq_1

.control
set num_threads=1
option reltol=1e-3 klu
save v(clk) v(rst_n) v(tx_en) v(txd) v(mod) v(modx) v(etu) v(vdd) v(vrect)
tran 2n 34u 0 2n
meas tran vrect_min_v min v(vrect) from=5u to=34u
linearize v(clk) v(rst_n) v(tx_en) v(txd) v(mod) v(modx) v(etu) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata answer.dat v(clk) v(rst_n) v(tx_en) v(txd) v(mod) v(modx) v(etu) v(vdd)
.endc
.end
