* slicer input capacitance in both clock phases
.include ../../blocks/slicer.sp

.param vcm={vdd < 1.17 ? 0.58 : (vdd > 1.23 ? 0.65 : 0.6)}
.param clklevel=0

* supplies and clock held at one level
vdd vdd 0 {vdd}
vclk clk 0 {clklevel}

* small offset so the latch settles to a decided state
vinp inp 0 dc {vcm+5m} ac 1
vinn inn 0 dc {vcm-5m}

* trim code +0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0

xdut inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd 0 slicer
cq q 0 10f
cqb qb 0 10f

.control
op
let tmp = v(vdd)
set vsup = $&tmp

* precharge phase, clock low
ac lin 1 1g 1g
let cin_precharge_ff = 1e15 * imag(-i(vinp)) / (2 * pi * 1e9)
print cin_precharge_ff

* evaluation phase, clock high and decided
alter vclk dc = $vsup
ac lin 1 1g 1g
let cin_evaluate_ff = 1e15 * imag(-i(vinp)) / (2 * pi * 1e9)
print cin_evaluate_ff
.endc
.end
