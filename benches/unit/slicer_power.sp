* slicer supply and clock power at 1 GHz
.include ../../blocks/slicer.sp

* sit at the common mode that ctle_buf holds, 0.62 vdd
.param vcm={0.62*vdd}
.param vd=20m

* drive supply and clock
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)

* feed the trim bias like a bias_gen mirror and the reference like ctle_buf's divider
vcmsd vcmsd 0 {0.62*vdd}
rcms vcmsd vcms 10k

* flip the input every cycle so q toggles at the full rate
vinp inp 0 pulse({vcm-vd/2} {vcm+vd/2} 0 10p 10p {1n-10p} 2n)
vinn inn 0 pulse({vcm+vd/2} {vcm-vd/2} 0 10p 10p {1n-10p} 2n)

* hold trim at code +0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0
vt6 trim6 0 0

xdut inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vcms vdd 0 slicer
* load q and qb like the deser flop and its route
cq q 0 10f
cqb qb 0 10f

.control
tran 1p 12n 0 2p

* average the supply over eight periods after start-up
let pvdd = -v(vdd) * i(vdd)
meas tran e_vdd integ pvdd from=4n to=12n
let p_vdd_uw = 1e6 * e_vdd / 8n

* charge the clock driver for one rising edge at vdd
let iclk = -i(vclk)
meas tran q_clk integ iclk from=4.4n to=4.9n
let p_clk_uw = 1e6 * q_clk * v(vdd)[0] / 1n
let p_total_uw = p_vdd_uw + p_clk_uw
print p_vdd_uw p_clk_uw p_total_uw
.endc
.end
