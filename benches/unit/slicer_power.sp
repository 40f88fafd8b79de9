* slicer supply and clock power at 1 GHz
.include ../../blocks/slicer.sp

* pick vcm for the corner from its supply
.param vcm={vdd < 1.17 ? 0.58 : (vdd > 1.23 ? 0.65 : 0.6)}
.param vd=20m

* drive supply and clock
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)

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

xdut inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd 0 slicer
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
