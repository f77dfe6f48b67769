quiescent_blocks: each block's current from VRECT and from the rail at 3 v field, unmodulated
* the runner puts the front end's blocks here at the top level, each VRECT and VDD pin on a probe
.param fc=13.56e6

Venv env 0 pwl(0 0 1u 1)
Bemf emf LB v = {vt/30}*v(env)*sin(2*3.141592653589793*fc*time)
Rcoil emf c1 4.26
Lcoil c1 LA 1.5u
Ccoil LA LB 92p

Xrect LA LB VRECT 0 rectifier

* digital core: 50 ua and 20 pf on the rail, one gate on DOUT
Bload VDD 0 i = 50u*tanh(max(v(vdd), 0)/0.1)
Ccore VDD 0 20p
Cdout DOUT 0 5f
* CLK into the logic: the CLK pins of its two clock gates (sg13g2_lgcp_1, 4.94 ff each in the kit's
* typical library) and their wire
Cpins CLK 0 9.9f
Cwire CLK 0 10f
Vmod modsrc 0 0
Rmod modsrc MOD 1k

.control
set num_threads=1
* trtol 15: the print step bounds the step at 2 ns, and the default trtol threw back a step at most clk edges
option reltol=1e-3 klu trtol=15
* the probes' vectors are kept whatever the save list
save v(vdd) @n.xrect.xmpr.nsg13_hv_pmos[ids] @n.xrect.xmnt.nsg13_hv_nmos[ids]
tran 2n 60u 0 2n
* the rectifier's own draw: the threshold replica and its sink's bias branch (XrB into XmnT)
let rect_bias = abs(@n.xrect.xmpr.nsg13_hv_pmos[ids]) + abs(@n.xrect.xmnt.nsg13_hv_nmos[ids])
linearize
set wr_singlescale
set wr_vecnames
wrdata blocks.dat all
.endc
.end
