* slicer kickback with an antiphase neighbour on the same inputs
.include ../../blocks/slicer.sp

* sit at the common mode that ctle_buf holds, 0.62 vdd
.param vcm={0.62*vdd}
.param rsrc=400
.param csrc=60f

* drive supply and antiphase clocks
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vclkb clkb 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)

* feed the trim bias like a bias_gen mirror and the reference like ctle_buf's divider
vcmsd vcmsd 0 {0.62*vdd}
rcms vcmsd vcms 10k

* model the buffer output, with a slow sine so both slicers decide both ways
vsp sp 0 sin({vcm} 10m 62.5meg)
vsn sn 0 sin({vcm} -10m 62.5meg)
rsp sp inp {rsrc}
rsn sn inn {rsrc}
cinp inp 0 {csrc}
cinn inn 0 {csrc}

* hold trim at code +0 on both slicers
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0
vt6 trim6 0 0

* place the slicer under test and its neighbour on the shared nodes
xdut inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vcms vdd 0 slicer
xnbr inp inn clkb trim0 trim1 trim2 trim3 trim4 trim5 trim6 qn qnb vcms vdd 0 slicer
* load every output like the deser flop and its route
cq q 0 10f
cqb qb 0 10f
cqn qn 0 10f
cqnb qnb 0 10f

.control
tran 1p 19n 0 2p

* compare the shared nodes with the source
* The sine lags the 400 ohm and 60 fF by about 0.25 mV, which is left in kick_mv.
let err = (v(inp) - v(inn)) - (v(sp) - v(sn))
let cm = (v(inp) + v(inn)) / 2 - (v(sp) + v(sn)) / 2
meas tran err_max max err from=3n to=19n
meas tran err_min min err from=3n to=19n
meas tran cm_max max cm from=3n to=19n
meas tran cm_min min cm from=3n to=19n
let kick_mv = 1000 * (abs(err_max) + abs(err_min) + abs(abs(err_max) - abs(err_min))) / 2
let kick_cm_mv = 1000 * (abs(cm_max) + abs(cm_min) + abs(abs(cm_max) - abs(cm_min))) / 2
print kick_mv kick_cm_mv

* check that both slicers follow the sine
let vhalf = v(vdd)[0] / 2
meas tran q_rises when v(q)=$&vhalf rise=1 from=3n
meas tran qn_rises when v(qn)=$&vhalf rise=1 from=3n
.endc
.end
