bandgap line step and carrier ripple at 2.0 V
* 0.55 V reader-zero step down and back up, then 0.23 V p-p at 13.56 MHz
vsup sup 0 pwl(0 0 5u 2.0 60u 2.0 61u 1.45 80u 1.45 81u 2.0)
vrip rip sup sin(0 0.115 13.56meg 110u 0 0)
rsup rip vrect 10

ibias vrect ibias 1u
rbias vrect ibias 100meg

xdut vrect ibias vref 0 bandgap
xload vref 0 cparasitic c=2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref)
tran 2n 122u 0 5n uic
meas tran vref_base avg v(vref) from=55u to=60u
meas tran vmax_step max v(vref) from=60u to=105u
meas tran vmin_step min v(vref) from=60u to=105u
meas tran vmax_rip max v(vref) from=112u to=122u
meas tran vmin_rip min v(vref) from=112u to=122u
meas tran vavg_rip avg v(vref) from=112u to=122u
let up = vmax_step - vref_base
let down = vref_base - vmin_step
let step_mv = 1e3 * up
if down gt up
  let step_mv = 1e3 * down
end
let ripple_mv = 1e3 * (vmax_rip - vmin_rip)
let ripple_shift_mv = 1e3 * (vavg_rip - vref_base)
echo "step_mv = $&step_mv"
echo "ripple_mv = $&ripple_mv"
echo "ripple_shift_mv = $&ripple_shift_mv"
.endc
.end
