* slicer clock-to-q against input amplitude and trim code
.include ../../blocks/slicer.sp

* sit at the common mode that ctle_buf holds, 0.62 vdd
.param vcm={0.62*vdd}
.param vd=5m
.param off=0
.param tedge=50p
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0

* drive supply and clock
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {0.5n-tedge} 1n)

* feed the trim bias like a bias_gen mirror and the reference like ctle_buf's divider
vcmsd vcmsd 0 {0.62*vdd}
rcms vcmsd vcms 10k

* flip the input sign about off while the clock is low
vinp inp 0 pulse({vcm+off/2-vd/2} {vcm+off/2+vd/2} 0 10p 10p {1n-10p} 2n)
vinn inn 0 pulse({vcm-off/2+vd/2} {vcm-off/2-vd/2} 0 10p 10p {1n-10p} 2n)

* set the trim code from the control block
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}
vt4 trim4 0 {b4*vdd}
vt5 trim5 0 {b5*vdd}
vt6 trim6 0 {b6*vdd}

xdut inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vcms vdd 0 slicer

* load q and qb like the deser flop and its route
cq q 0 10f
cqb qb 0 10f

.control
* read the supply, then keep every vector in the const plot
op
let tmp = v(vdd)
set vsup = $&tmp
setplot const
destroy all

* step through code 0 at three amplitudes, then +63 and -63 at 5 mV about their trip points
let codes = vector(5)
let amps = vector(5)
let codes[0] = 0
let codes[1] = 0
let codes[2] = 0
let codes[3] = 63
let codes[4] = -63
let amps[0] = 5m
let amps[1] = 50m
let amps[2] = 300m
let amps[3] = 5m
let amps[4] = 5m
let failed = 0
let k = 0
foreach tag 5mv 50mv 300mv 5mv_pos63 5mv_neg63
  let code = codes[k]
  let amp = amps[k]

  * apply magnitude and sign bits
  let mag = abs(code)
  let bit = 0
  while bit < 6
    let level = mag % 2
    alterparam b$&bit = $&level
    let mag = floor(mag / 2)
    let bit = bit + 1
  end
  let level = code lt 0
  alterparam b6 = $&level

  * find the trip point of a trimmed code by bisection on a steady input, 13 steps over 250 mV
  let centre = 0
  if code ne 0
    let lo = 0
    let hi = 0.25
    if code lt 0
      let lo = -0.25
      let hi = 0
    end
    let low_start = lo
    let high_start = hi
    alterparam vd = 0
    let step = 0
    while step < 13
      let mid = (lo + hi) / 2
      alterparam off = $&mid
      reset
      tran 5p 3n 0 10p
      meas tran qs find v(q) at=2.95n
      set qhigh = $&qs
      setplot const
      destroy all
      if $qhigh gt $vsup / 2
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
    end
    let centre = (lo + hi) / 2
    let tmp = 1000 * centre
    if lo - low_start lt 0.0001 or high_start - hi lt 0.0001
      echo "code $&code: trip point on the edge of the search window ($&tmp mV)"
      let failed = 1
    else
      echo "trip_mv_$tag = $&tmp"
    end
  end

  * toggle the input by amp about the trip point
  alterparam off = $&centre
  alterparam vd = $&amp
  reset
  tran 1p 9n 0 2p
  echo "input $tag differential about the trip point, code $&code, q toggles every cycle"

  * time q against clk on two rising and two falling outputs
  let vhalf = v(vdd)[0] / 2
  meas tran rise1 trig v(clk) val=$&vhalf rise=1 td=4.4n targ v(q) val=$&vhalf rise=1 td=4.4n
  meas tran fall1 trig v(clk) val=$&vhalf rise=1 td=5.4n targ v(q) val=$&vhalf fall=1 td=5.4n
  meas tran rise2 trig v(clk) val=$&vhalf rise=1 td=6.4n targ v(q) val=$&vhalf rise=1 td=6.4n
  meas tran fall2 trig v(clk) val=$&vhalf rise=1 td=7.4n targ v(q) val=$&vhalf fall=1 td=7.4n

  * reduce to the slowest and fastest edge, and the slower of each direction
  let hi1 = (rise1 + fall1 + abs(rise1 - fall1)) / 2
  let hi2 = (rise2 + fall2 + abs(rise2 - fall2)) / 2
  let lo1 = (rise1 + fall1 - abs(rise1 - fall1)) / 2
  let lo2 = (rise2 + fall2 - abs(rise2 - fall2)) / 2
  let tmax = 1e12 * (hi1 + hi2 + abs(hi1 - hi2)) / 2
  let tmin = 1e12 * (lo1 + lo2 - abs(lo1 - lo2)) / 2
  let trise = 1e12 * (rise1 + rise2 + abs(rise1 - rise2)) / 2
  let tfall = 1e12 * (fall1 + fall2 + abs(fall1 - fall2)) / 2
  echo "tcq_max_ps_$tag = $&tmax"
  echo "tcq_min_ps_$tag = $&tmin"
  echo "tcq_rise_ps_$tag = $&trise"
  echo "tcq_fall_ps_$tag = $&tfall"
  setplot const
  destroy all
  let k = k + 1
end
if failed = 1
  echo "slicer tcq: a trip point search failed, the trimmed figures above are not valid"
end
.endc
.end
