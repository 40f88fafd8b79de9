* slicer input capacitance in both clock phases
.include ../../blocks/slicer.sp

* sit at the common mode that ctle_buf holds, 0.62 vdd
.param vcm={0.62*vdd}

* hold the clock at a level set from the control block
vdd vdd 0 {vdd}
vclk clk 0 0

* feed the trim bias like a bias_gen mirror and the reference like ctle_buf's divider
vcmsd vcmsd 0 {0.62*vdd}
rcms vcmsd vcms 10k

* offset the input by 10 mV so the latch settles to one side
vinp inp 0 dc {vcm+5m} ac 1
vinn inn 0 dc {vcm-5m}

* hold trim at code +0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0
vt6 trim6 0 0

xdut inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vcms vdd 0 slicer
cq q 0 10f
cqb qb 0 10f

.control
op
let tmp = v(vdd)
set vsup = $&tmp

* measure with clk low, both stages in reset
ac lin 1 1g 1g
let cin_precharge_ff = 1e15 * imag(-i(vinp)) / (2 * pi * 1e9)
print cin_precharge_ff

* measure with clk high after the decision, input pair in triode
alter vclk dc = $vsup
ac lin 1 1g 1g
let cin_evaluate_ff = 1e15 * imag(-i(vinp)) / (2 * pi * 1e9)
print cin_evaluate_ff
.endc
.end
