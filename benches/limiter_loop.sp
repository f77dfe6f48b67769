limiter loop gains while clamping
.include ../top/rfid_afe.spice
.param rp=3.83k

* field as seen from the bridge: vt behind 2 rp, the tank's 92 pF on the pin
vfield field 0 {vt}
rtank field tank {2*rp}
ctank tank 0 92p

* the bridge conducts at the carrier's peaks only, so its envelope resistance lies 0.09 to 0.40 kOhm
* above that of the same bridge driven from dc (70 to 80 uA at 3 V field, slow_cold to fast_hot)
rpeak tank bridge 400
xrect bridge 0 vrect 0 rectifier

* the blocks on VRECT, the shunt's drain joined to the tank through the loop break
vinject tank drain dc 0 ac 0
iinject 0 tank dc 0 ac 0
xlim drain 0 vrect vref ib_lim isense vdd dout 0 limiter
xmod drain 0 vrect vdd mod 0 load_mod
xref vrect ib_reg ib_lim ib_dem ib_por ib_bg 0 reference
xreg vrect vref ib_reg vdd 0 regulator
xdem vrect isense vref vdd ib_dem rst_n dout 0 ask_demod

* the bandgap and the reset are left out, because neither has a dc solution of its own here
* VREF comes through the bandgap's 0.65 MOhm output, RST_N is released, and the comparator's state is picked
vref_src ref_src 0 0.6
rref ref_src vref 650k
cref vref 0 60f
rbg ib_bg 0 100k
rrst vdd rst_n 100k
* and the trim integrator's lower clamp is started near its level: without it the operating point
* failed at slow_cold, 4 V, gmin and source stepping and the transient fallback alike
.nodeset v(xdem.o1)=0.1 v(xdem.o2)=1.1 v(xlim.kg)=1.3 v(xlim.ks)=0.6

* digital core and MOD as in the chain
bload vdd 0 i = 50u*tanh(max(v(vdd), 0)/0.1)
ccore vdd 0 20p
vmod modsrc 0 0
rmod modsrc mod 1k
cdout dout 0 5f

* trim loop break at the integrator input, voltage and current injection as for the fast loop, so that
* the loop stays closed through the transient that finds the operating point
vtrim xlim.senseg xlim.sense dc 0 ac 0
itrim 0 xlim.senseg dc 0 ac 0

.control
set num_threads=1
* 1 tohm from every node: the drawn demodulator's resistor bodies are floating nets, and without it
* each operating point went through gmin stepping, from a minute to more than twenty a run
option rshunt=1e12
* where the dc methods fail, the operating point comes from 100 us of power-up, by which the trim has settled;
* the 10 ns bound, as in the startup bench, keeps the hold's release clear of a nan in the newton iterate
optran 1 1 1 10n 100u 0
* the trim link stays open for every run, since the solver fails on a second operating point after an alter
* so the fast loop is measured with the trim open, whose own gain is under 0.01 above 0.5 MHz
alter @n.xlim.xrlink.nr1[l] = 1e3
op
let vrect_v = v(vrect)
let tank_v = v(tank)
let shunt_ma = i(vinject)*1e3
let trim_fb_v = v(xlim.fb)
let vref_v = v(vref)
let vdd_v = v(vdd)
let trim_na = @n.xlim.xmtl.nsg13_hv_nmos[ids]*1e9
print vrect_v tank_v shunt_ma trim_fb_v vref_v vdd_v trim_na

* trim loop, fast loop closed, voltage then current injection
alter vtrim acmag = 1
ac dec 40 10 100meg
alter vtrim acmag = 0
alter itrim acmag = 1
ac dec 40 10 100meg
alter itrim acmag = 0

* fast loop, voltage then current injection in the drain wire
alter vinject acmag = 1
ac dec 40 1k 100meg
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1k 100meg

let freq = real(ac3.frequency)
let points = length(freq)
* middlebrook's double injection, exact whatever the impedances either side of the break
let loop_v = -ac3.v(drain)/ac3.v(tank)
let loop_i = ac4.i(vinject)/(1 - ac4.i(vinject))
let fast = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
let gm_1mhz_ms = 0
let k = 0
while k < points
  if freq[k] <= 1e6
    let gm_1mhz_ms = 1e3*mag(ac4.i(vinject)[k]/ac4.v(vrect)[k])
  end
  let k = k + 1
end
print gm_1mhz_ms

let tfreq = real(ac1.frequency)
let trim_v = -ac1.v(xlim.sense)/ac1.v(xlim.senseg)
let trim_i = ac2.i(vtrim)/(1 - ac2.i(vtrim))
let trim = (trim_v*trim_i - 1)/(trim_v + trim_i + 2)
let trim_dc_gain_db = db(mag(trim[0]))
print trim_dc_gain_db
let trim_hf_gain = 0
let k = 0
while k < length(tfreq)
  if tfreq[k] >= 5e5
    if mag(trim[k]) > trim_hf_gain
      let trim_hf_gain = mag(trim[k])
    end
  end
  let k = k + 1
end
print trim_hf_gain

* every downward unity crossing, the worst margin is reported
let which = 0
while which < 2
  if which = 0
    let f = freq
    let gain = mag(fast)
    let phase = 180/pi*cph(fast)
  else
    let f = tfreq
    let gain = mag(trim)
    let phase = 180/pi*cph(trim)
  end
  let n = length(f)
  let found = 0
  let worst = 1000
  let ugf = 0
  let k = 1
  while k < n
    let above = gain[k-1]
    let below = gain[k]
    if above >= 1
      if below < 1
        let frac = ln(above)/(ln(above) - ln(below))
        let fcross = f[k-1]*exp(frac*ln(f[k]/f[k-1]))
        let pcross = phase[k-1] + frac*(phase[k] - phase[k-1])
        let margin = 180 + pcross
        if margin < worst
          let worst = margin
        end
        let ugf = fcross
        let found = found + 1
      end
    end
    let k = k + 1
  end
  if which = 1
    if op1.trim_fb_v < 0.05
      let found = 0
    end
    if op1.trim_fb_v > op1.vrect_v - 0.15
      let found = 0
    end
    if trim_dc_gain_db < 20
      let found = 0
    end
  end
  if found = 0
    echo "no unity-gain crossing: loop open or integrator at its limit"
  else
    if which = 0
      let phase_margin_deg = worst
      let ugf_mhz = ugf/1e6
      let unity_crossings = found
      print phase_margin_deg ugf_mhz unity_crossings
    else
      let trim_phase_margin_deg = worst
      let trim_ugf_khz = ugf/1e3
      let trim_unity_crossings = found
      print trim_phase_margin_deg trim_ugf_khz trim_unity_crossings
    end
  end
  let which = which + 1
end
.endc
.end
