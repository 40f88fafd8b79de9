* slicer clock-to-q against input amplitude
.include ../../blocks/slicer.sp

.param vcm={vdd < 1.17 ? 0.58 : (vdd > 1.23 ? 0.65 : 0.6)}
.param vd=5m
.param tedge=50p

* supplies and clock
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {0.5n-tedge} 1n)

* input flips sign while the clock is low
vinp inp 0 pulse({vcm-vd/2} {vcm+vd/2} 0 10p 10p {1n-10p} 2n)
vinn inn 0 pulse({vcm+vd/2} {vcm-vd/2} 0 10p 10p {1n-10p} 2n)

* trim code +0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0

xdut inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd 0 slicer

* deser flop input plus route
cq q 0 10f
cqb qb 0 10f

.control
set wr_singlescale
foreach amp 5m 50m 300m
  alterparam vd=$amp
  reset
  tran 1p 9n 0 2p
  echo "input $amp differential"
  let vhalf = v(vdd)[0]/2
  meas tran tcq_rise trig v(clk) val=$&vhalf rise=1 td=4.4n targ v(q) val=$&vhalf rise=1 td=4.4n
  meas tran tcq_fall trig v(clk) val=$&vhalf rise=1 td=5.4n targ v(q) val=$&vhalf fall=1 td=5.4n
  meas tran tcq_rise2 trig v(clk) val=$&vhalf rise=1 td=6.4n targ v(q) val=$&vhalf rise=1 td=6.4n
  meas tran tcq_fall2 trig v(clk) val=$&vhalf rise=1 td=7.4n targ v(qb) val=$&vhalf rise=1 td=7.4n
  let hi1 = (tcq_rise + tcq_fall + abs(tcq_rise - tcq_fall))/2
  let hi2 = (tcq_rise2 + tcq_fall2 + abs(tcq_rise2 - tcq_fall2))/2
  let lo1 = (tcq_rise + tcq_fall - abs(tcq_rise - tcq_fall))/2
  let lo2 = (tcq_rise2 + tcq_fall2 - abs(tcq_rise2 - tcq_fall2))/2
  let tcq_max_ps = 1e12*(hi1 + hi2 + abs(hi1 - hi2))/2
  let tcq_min_ps = 1e12*(lo1 + lo2 - abs(lo1 - lo2))/2
  print tcq_max_ps tcq_min_ps
end
.endc
.end
