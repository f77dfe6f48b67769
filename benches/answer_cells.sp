answer_cells: the answer logic as the kit's transistor cells on the rail, clocked by clock_extract at 3 v field
.include ../top/rfid_afe.spice
.include ../build/logic/answer_cells.spice
.param fc=13.56e6
.param bit={128/fc}
.param ton=45u

Venv env 0 pwl(0 0 1u 1)
Bemf emf LB v = {vt/30}*v(env)*sin(2*3.141592653589793*fc*time)
Rcoil emf c1 4.26
Lcoil c1 LA 1.5u
Ccoil LA LB 92p

Xdut LA LB VRECT VDD MOD TX_EN TXD RST_N DOUT CLK ETU 0 rfid_afe

* digital core: 50 ua and 20 pf on the rail, one gate on DOUT
Bload VDD 0 i = 50u*tanh(max(v(vdd), 0)/0.1)
Ccore VDD 0 20p
Cdout DOUT 0 5f
Cetu ETU 0 5f
Vmod modsrc 0 0
Rmod modsrc MOD 1k

* the core's own registers launch TX_EN and TXD on CLK
* TX_EN for two and a half bit times, so it falls mid-bit; TXD low for the first data bit, high half a bit after the next ETU
Vden den 0 pwl(0 0 {ton} 0 {ton+2n} 1.2 {ton+2.5*bit} 1.2 {ton+2.5*bit+2n} 0)
Vdtxd dtxd 0 pwl(0 0 {ton+1.5*bit} 0 {ton+1.5*bit+2n} 1.2)
XfE TX_EN CLK den RST_N VDD 0 sg13g2_dfrbpq_1
XfD TXD CLK dtxd RST_N VDD 0 sg13g2_dfrbpq_1

.control
set num_threads=1
option reltol=1e-3 klu
save v(clk) v(rst_n) v(tx_en) v(txd) v(mod) v(xdut.modx) v(etu) v(vdd)
tran 2n 72u 0 2n
linearize v(clk) v(rst_n) v(tx_en) v(txd) v(mod) v(xdut.modx) v(etu) v(vdd)
let modx = v(xdut.modx)
set wr_singlescale
set wr_vecnames
wrdata answer.dat v(clk) v(rst_n) v(tx_en) v(txd) v(mod) modx v(etu) v(vdd)
.endc
.end
