limiter loop gains while clamping
.param rp=3.83k rdiode=1.1k

* the field as seen from the rectified node is vt behind 2 rp, with the tank envelope on 92 pf
* and the rectifier as its incremental resistance ahead of c_s; one shunt half carries the average current

* proportional paths, loop broken at the rectified node
vfield field 0 {vt}
rtank field tank {2*rp}
ctank tank 0 92p
vshunt tank drain 0
rrect tank vplant {rdiode}
xcs vplant 0 cap_cmim w=365u l=365u
iload vplant 0 70u
lbreak vplant vrect 1g
cinject vrect inject 1
vinject inject 0 dc 0 ac 1
xdut drain 0 vrect vref ibias isense 0 limiter
vref_src ref_src 0 0.6
rref ref_src vref 10k
cref vref 0 2p
ibias vrect ibias 1u
rbias vrect ibias 100meg
vsum sum 0 0.5
xrsum isense sum 0 rppd w=1u l=390u

* trim loop, broken at the sense tap with the proportional paths closed
vfield2 field2 0 {vt}
rtank2 field2 tank2 {2*rp}
ctank2 tank2 0 92p
rrect2 tank2 vrect2 {rdiode}
xcs2 vrect2 0 cap_cmim w=365u l=365u
iload2 vrect2 0 70u
xdut2 tank2 0 vrect2 vref2 ibias2 isense2 0 limiter
vref_src2 ref_src2 0 0.6
rref2 ref_src2 vref2 10k
cref2 vref2 0 2p
ibias2 vrect2 ibias2 1u
rbias2 vrect2 ibias2 100meg
vsum2 sum2 0 0.5
xrsum2 isense2 sum2 0 rppd w=1u l=390u
xrtop2 vrect2 tap2 0 rhigh w=0.5u l=2425u
xrbot2 tap2 0 0 rhigh w=0.5u l=661u
lbreak2 tap2 xdut2.sense 1g
cinject2 xdut2.sense inject2 1
vinject2 inject2 0 dc 0 ac 1

.control
set num_threads=1
* the cell's own sense divider is opened, so the replica tap reaches the integrator only through lbreak2
alter @n.xdut2.xrs1.nr1[l] = 1e3
alter @n.xdut2.xrs2.nr1[l] = 1e3
op
let vrect_v = v(vrect)
let shunt_ma = i(vshunt)*1e3
let trim_fb_v = v(xdut2.fb)
let vrect2_v = v(vrect2)
print vrect_v shunt_ma trim_fb_v
ac dec 40 10 100meg

let freq = real(frequency)
let points = length(freq)
let gm_1mhz_ms = 0
let k = 0
while k < points
  if freq[k] <= 1e6
    let gm_1mhz_ms = 1e3*mag(i(vshunt)[k]/v(vrect)[k])
  end
  let k = k + 1
end
print gm_1mhz_ms

let fast = -v(vplant)/v(vrect)
let trim = -v(tap2)/v(xdut2.sense)

* every downward unity crossing, the worst margin is reported
let which = 0
while which < 2
  if which = 0
    let gain = mag(fast)
    let phase = 180/pi*cph(fast)
  else
    let gain = mag(trim)
    let phase = 180/pi*cph(trim)
  end
  let found = 0
  let worst = 1000
  let ugf = 0
  let k = 1
  while k < points
    let above = gain[k-1]
    let below = gain[k]
    if above >= 1
      if below < 1
        let frac = ln(above)/(ln(above) - ln(below))
        let fcross = freq[k-1]*exp(frac*ln(freq[k]/freq[k-1]))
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
    if op1.trim_fb_v > op1.vrect2_v - 0.15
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
