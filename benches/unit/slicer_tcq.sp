* slicer clock-to-q against input amplitude
.include ../../blocks/slicer.sp

* pick vcm for the corner from its supply
.param vcm={vdd < 1.17 ? 0.58 : (vdd > 1.23 ? 0.65 : 0.6)}
.param vd=5m
.param tedge=50p

* drive supply and clock
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {0.5n-tedge} 1n)

* flip the input sign while the clock is low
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
let amps = vector(3)
let amps[0] = 5m
let amps[1] = 50m
let amps[2] = 300m
let k = 0
foreach tag 5mv 50mv 300mv
  let amp = amps[k]
  alterparam vd = $&amp
  reset
  tran 1p 9n 0 2p
  echo "input $tag differential, q toggles every cycle"

  * time q against clk on two rising and two falling outputs
  let vhalf = v(vdd)[0] / 2
  meas tran rise1 trig v(clk) val=$&vhalf rise=1 td=4.4n targ v(q) val=$&vhalf rise=1 td=4.4n
  meas tran fall1 trig v(clk) val=$&vhalf rise=1 td=5.4n targ v(q) val=$&vhalf fall=1 td=5.4n
  meas tran rise2 trig v(clk) val=$&vhalf rise=1 td=6.4n targ v(q) val=$&vhalf rise=1 td=6.4n
  meas tran fall2 trig v(clk) val=$&vhalf rise=1 td=7.4n targ v(q) val=$&vhalf fall=1 td=7.4n

  * reduce to the slowest and fastest edge
  let hi1 = (rise1 + fall1 + abs(rise1 - fall1)) / 2
  let hi2 = (rise2 + fall2 + abs(rise2 - fall2)) / 2
  let lo1 = (rise1 + fall1 - abs(rise1 - fall1)) / 2
  let lo2 = (rise2 + fall2 - abs(rise2 - fall2)) / 2
  let tmax = 1e12 * (hi1 + hi2 + abs(hi1 - hi2)) / 2
  let tmin = 1e12 * (lo1 + lo2 - abs(lo1 - lo2)) / 2
  echo "tcq_max_ps_$tag = $&tmax"
  echo "tcq_min_ps_$tag = $&tmin"
  setplot const
  let k = k + 1
end
.endc
.end
