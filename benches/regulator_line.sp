regulator line steps and ripple
vstep supply 0 dc 2.0 ac 1 pwl(0 2.0 15u 2.0 16u 1.45 35u 1.45 36u 2.0)
vripple supply ripple 0 sin(0 0.115 13.56meg)
rsupply ripple vrect 10
vref_src ref_src 0 0.6
rref ref_src vref 10k
ibias vrect ibias 1u
rbias vrect ibias 100meg
xdut vrect vref ibias vdd 0 regulator
iload vdd 0 {iload}
xcore vdd 0 cap_cmim w=115.5u l=115.5u

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(vrect)

ac dec 20 10 300k
let rejection = -db(v(vdd)/v(vrect))
let psrr_worst_db = vecmin(rejection)
print psrr_worst_db
ac lin 1 300k 300k
let psrr_db = -db(v(vdd)/v(vrect))
print psrr_db

tran 2n 60u 0 4n
meas tran rail_min_v min v(vdd) from=5u to=60u
meas tran rail_max_v max v(vdd) from=5u to=60u
meas tran rail_rest_v avg v(vdd) from=5u to=15u
meas tran vrect_min_v min v(vrect) from=5u to=60u
.endc
.end
