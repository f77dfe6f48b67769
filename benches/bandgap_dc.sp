bandgap output and supply current at vrect
* supply ramp, source resistance and pin current sense
vsup sup 0 pwl(0 0 10u {vrect})
rsup sup vrectsrc 10
vsense vrectsrc vrect 0

* bias as a current source with its output resistance
ibias vrectsrc ibias 1u
rbias vrectsrc ibias 100meg

xdut vrect ibias vref 0 bandgap
xload vref 0 cparasitic c=2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vref) i(vsense)
tran 50n 100u uic
meas tran vref_avg avg v(vref) from=90u to=100u
meas tran iq_avg avg i(vsense) from=90u to=100u
let vref_v = vref_avg
let iq_ua = iq_avg * 1e6
echo "vref_v = $&vref_v"
echo "iq_ua = $&iq_ua"
.endc
.end
