regulator start-up
vsupply supply 0 pwl(0 0 1u 2.0)
rsupply supply vrect 10
vref_src ref_src 0 pwl(0 0 5u 0 6u 0.6)
rref ref_src vref 10k
xvref_load vref 0 cap_cmim w=36.5u l=36.5u
ibias vrect ibias pwl(0 0 3u 0 3.5u 1u)
rbias vrect ibias 100meg
xdut vrect vref ibias vdd 0 regulator
rload vdd 0 {1.2/iload}
xcore vdd 0 cap_cmim w=115.5u l=115.5u

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(vref) v(vrect)
tran 10n 120u

let rail = v(vdd)
let t = time
let points = length(rail)
meas tran rail_final_v avg v(vdd) from=110u to=120u
meas tran rail_peak_v max v(vdd) from=0 to=120u
meas tran rail_hold_v max v(vdd) from=0 to=3u
let lead = v(vdd) - 2*v(vref)
let rail_lead_v = vecmax(lead)
let rail_overshoot_v = rail_peak_v - rail_final_v
print rail_overshoot_v rail_lead_v

* first rising crossings of 10% and 90% of the final rail
let low = 0.1*rail_final_v
let high = 0.9*rail_final_v
let t10 = -1
let t90 = -1
let k = 1
while k < points
  if t10 < 0
    if rail[k] >= low
      let t10 = t[k-1] + (low - rail[k-1])*(t[k] - t[k-1])/(rail[k] - rail[k-1])
    end
  end
  if t90 < 0
    if rail[k] >= high
      let t90 = t[k-1] + (high - rail[k-1])*(t[k] - t[k-1])/(rail[k] - rail[k-1])
      break
    end
  end
  let k = k + 1
end
if t90 > 0
  let rail_ramp_us = (t90 - t10)/1u
  let rail_start_us = t10/1u
  print rail_ramp_us rail_start_us
else
  echo "rail never reached 90% of its final value"
end
.endc
.end
