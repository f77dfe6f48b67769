bandgap start-up from zero with VRECT ramped to 1.3 V
* supply with a real ramp and source resistance
vsup sup 0 pwl(0 0 {ramp} 1.3)
rsup sup vrect 100

* bias from a reference-like hv pmos mirror that only conducts once VRECT is up
iref 0 nref 1u
xnref nref nref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xnmir pref nref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xpref pref pref vrect vrect sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
xpmir ibias pref vrect vrect sg13_hv_pmos w=5u l=10u ng=1 as=3p ad=3p ps=11.2u pd=11.2u

xdut vrect ibias vref 0 bandgap
xload vref 0 cparasitic c=2p

.options method=gear reltol=1e-4
.csparam ramp = {ramp}
.control
set num_threads=1
save v(vref)
let tstop = ramp + 50u
let tstep = tstop / 20000
tran $&tstep $&tstop uic
let vfinal = v(vref)[length(v(vref)) - 1]
let vref_ratio = vfinal / 0.6
let outside = abs(v(vref) - vfinal) gt 0.01 * vfinal
let tlast = vecmax(time * outside)
let settle = tlast - ramp
if settle lt 0
  let settle = 0
end
let settle_us = settle * 1e6
echo "vref_ratio = $&vref_ratio"
echo "settle_us = $&settle_us"
.endc
.end
