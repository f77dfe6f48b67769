answer_cells: the answer logic as the kit's transistor cells on the rail, MODX and ETU for the reference model
.include ../build/logic/answer_cells.spice
.param fc=13.56e6
.param bit={128/fc}
.param ton=2.1u

* the logic and the kit buffer that drives MODX into the load switches
* with the coil model and the bridge in this deck, ngspice stopped with a time step too small within 5 us
* at every corner, so the coil side is the bench's: VRECT at its field level through 1k (the chain reads
* 1.89 to 1.99 v at 3 v field) and the coil pins at VSS through the coil's 4.26 ohm
Vlogic VDD VDDL 0
Xlogic CLK RST_N TX_EN TXD MOD MODXL ETU VDDL 0 answer
XbufM MODX MODXL VDD 0 sg13g2_buf_2
XwC CLK 0 cparasitic c=20f
XwM MODX 0 cparasitic c=30f
Xmod LA LB VRECT VDD MODX 0 load_mod
Vrect rectsrc 0 {0.63*vt}
Rrect rectsrc VRECT 1k
Crect VRECT 0 100p
Rla LA 0 4.26
Rlb LB 0 4.26

* the carrier clock at rail level from a kit inverter, 13.56 mhz
Vclk clksrc 0 pulse(0 {vdd} 0 1n 1n {0.5/fc-1n} {1/fc})
Rclk clksrc CLKB 1k
XiC CLK CLKB VDD 0 sg13g2_inv_1

* the rail: the corner's supply behind 100 ohm, the regulator's output capacitor and the core's 20 pf
Vrail rail 0 {vdd}
Rrail rail VDD 100
XcL VDD 0 cap_cmim w=258u l=258u
Ccore VDD 0 20p

* reset released at 0.3 us through 1k
Vrst rstsrc 0 pwl(0 0 0.3u 0 0.31u {vdd})
Rrst rstsrc RST_N 1k
Cetu ETU 0 5f
Vmod modsrc 0 0
Rmod modsrc MOD 1k

* the core's own registers launch TX_EN and TXD on CLK
* TX_EN for two and a quarter bit times, so it falls within a bit; TXD low for the first data bit, high half a bit after the next ETU
Vden den 0 pwl(0 0 {ton} 0 {ton+2n} {vdd} {ton+2.25*bit} {vdd} {ton+2.25*bit+2n} 0)
Vdtxd dtxd 0 pwl(0 0 {ton+1.5*bit} 0 {ton+1.5*bit+2n} {vdd})
XfE TX_EN CLK den RST_N VDD 0 sg13g2_dfrbpq_1
XfD TXD CLK dtxd RST_N VDD 0 sg13g2_dfrbpq_1

.control
set num_threads=1
option reltol=1e-4 method=gear
save i(vlogic) v(clk) v(rst_n) v(tx_en) v(txd) v(mod) v(modx) v(etu) v(vdd)
tran 2n 24.5u

* idle: 20 clock periods after the reset's release, TX_EN and MOD low
meas tran ilogic avg i(vlogic) from=0.55u to=2.025u
let logic_idle_ua = ilogic*1e6
print logic_idle_ua
linearize v(clk) v(rst_n) v(tx_en) v(txd) v(mod) v(modx) v(etu) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata answer.dat v(clk) v(rst_n) v(tx_en) v(txd) v(mod) v(modx) v(etu) v(vdd)
.endc
.end
