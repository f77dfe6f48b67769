regulator loop gain
vsupply supply 0 {vrect}
rsupply supply vrect 10
vref_src ref_src 0 0.6
rref ref_src vref 10k
ibias vrect ibias 1u
rbias vrect ibias 100meg
xdut vrect vref ibias vdd 0 regulator
iload vdd 0 {iload}
xcore vdd 0 cap_cmim w=115.5u l=115.5u

* loop break at the divider tap
* the sense link inside the block is opened below, so the tap reaches the ota only through lbreak
* the tap sits behind about 300 kOhm, so lbreak must stay well above that down to 1 Hz
lbreak xdut.fb xdut.fbg 1g
cinject xdut.fbg inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
alter @n.xdut.xrlink.nr1[l] = 1e3
op
let rail_v = v(vdd)
print rail_v
ac dec 40 1 1g

let loop = -v(xdut.fb)/v(xdut.fbg)
let gain = mag(loop)
let phase = 180/pi*cph(loop)
let freq = real(frequency)
let points = length(gain)
let dc_gain_db = db(gain[0])
print dc_gain_db

* every downward unity crossing, the worst margin is reported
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
if found > 0
  let phase_margin_deg = worst
  let ugf_khz = ugf/1e3
  let unity_crossings = found
  print phase_margin_deg ugf_khz unity_crossings
else
  echo "no unity-gain crossing found"
end
.endc
.end
