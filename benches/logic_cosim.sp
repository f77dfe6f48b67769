logic_cosim: the answer logic's d_cosim view, MODX at fc/16 with TX_EN high and MOD passed with TX_EN low
.include ../build/logic/answer_cosim.spice
.param fc=13.56e6 t={1/fc}

* an ideal 13.56 MHz clock with 1 ns edges through 1k, for this check of the view only
Vclk clks 0 pulse(0 1.2 0 1n 1n {t/2-1n} {t})
Rclk clks CLK 1k
Vrst rsts 0 pwl(0 0 {10*t+10n} 0 {10*t+11n} 1.2)
Rrst rsts RST_N 1k
Vtxen txens 0 pwl(0 0 {20*t+10n} 0 {20*t+11n} 1.2 {64*t+10n} 1.2 {64*t+11n} 0)
Rtxen txens TX_EN 1k
Vtxd txds 0 1.2
Rtxd txds TXD 1k
Vmod mods 0 pwl(0 0 {70*t+10n} 0 {70*t+11n} 1.2 {75*t+10n} 1.2 {75*t+11n} 0 {80*t+10n} 0 {80*t+11n} 1.2 {85*t+10n} 1.2 {85*t+11n} 0)
Rmod mods MOD 1k
Vdd VDD 0 1.2
Xlogic CLK RST_N TX_EN TXD MOD MODX ETU VDD 0 answer
Cmodx MODX 0 5f
Cetu ETU 0 5f

.control
set num_threads=1
tran 0.1n 8.12u
let t = 1/13.56e6

* subcarrier: the first MODX rise comes 8 clocks into the answer
meas tran rise1 when v(modx)=0.6 rise=1 from=1.47u
meas tran rise3 when v(modx)=0.6 rise=3 from=1.47u
let modx_subcarrier_khz = 2e-3/(rise3 - rise1)
let modx_first_rise_clocks = (rise1 - 20*t)/t
print modx_subcarrier_khz modx_first_rise_clocks

* MOD passed with TX_EN low
meas tran mod_rise when v(mod)=0.6 rise=1 from=5.09u
meas tran modx_rise when v(modx)=0.6 rise=1 from=5.09u
meas tran mod_fall when v(mod)=0.6 fall=1 from=5.09u
meas tran modx_fall when v(modx)=0.6 fall=1 from=5.09u
let mod_to_modx_rise_ns = (modx_rise - mod_rise)*1e9
let mod_to_modx_fall_ns = (modx_fall - mod_fall)*1e9
print mod_to_modx_rise_ns mod_to_modx_fall_ns
meas tran modx_high_mod_high find v(modx) at=5.31u
meas tran modx_low_idle find v(modx) at=1.1u
print modx_high_mod_high modx_low_idle
.endc
.end
