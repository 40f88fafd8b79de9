* slicer trim transfer curve
.include ../../blocks/slicer.sp

* sit at the common mode that ctle_buf holds, 0.62 vdd
.param vcm={0.62*vdd}

* ramp window and trim code, set from the control block
.param lo=-0.2 hi=0 ncyc=41
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=1 b6=1

* drive supply and clock, the clock through the interpolator's output resistance
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk clks clk 200

* feed the trim bias like a bias_gen mirror and the reference like ctle_buf's divider
vcmsd vcmsd 0 {0.62*vdd}
rcms vcmsd vcms 10k

* ramp the differential input by one step a clock, through the buffer's output resistance
* Decision k samples lo + k (hi - lo) / (ncyc - 1) at the edge 2.525 ns + k ns, after two cycles at lo.
vrp rp 0 pwl(0 {vcm+lo/2} 2.525n {vcm+lo/2} {2.525n+(ncyc-1)*1n} {vcm+hi/2})
vrn rn 0 pwl(0 {vcm-lo/2} 2.525n {vcm-lo/2} {2.525n+(ncyc-1)*1n} {vcm-hi/2})
rp rp inp 300
rn rn inn 300

* set the trim code from the control block
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}
vt4 trim4 0 {b4*vdd}
vt5 trim5 0 {b5*vdd}
vt6 trim6 0 {b6*vdd}

* load q and qb like the deser flop and its route
xdut inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vcms vdd 0 slicer
cq q 0 10f
cqb qb 0 10f

.control
* read the supply, then keep every vector in the const plot
op
let tmp = v(vdd)
set vsup = $&tmp
setplot const
destroy all

* step through -63 .. -0, +0 .. +63 in signed order, 128 codes
* A coarse ramp from -250 mV finds -63 first. Every code is then ramped over +-3 mV in 0.5 mV steps about
* its predicted trip point, again over +-15 mV in 1 mV steps if that misses, and over +-100 mV last.
let trip = vector(128)
let signed = vector(128)
let misses = 0
let k = 0
let tries = 0
let coarse = 1
let centre = -0.125
while k < 128
  let neg = k lt 64
  let mag = 63 - k
  if k gt 63
    let mag = k - 64
  end
  let signed[k] = mag * (1 - 2 * neg)

  * predict the trip point from the last two codes, -0 and +0 alike
  if tries = 0 and k gt 0
    let centre = trip[k - 1] + 0.0017
    if k gt 1
      let centre = 2 * trip[k - 1] - trip[k - 2]
    end
    if k = 64
      let centre = trip[63]
    end
    if k = 65
      let centre = trip[64] + trip[63] - trip[62]
    end
  end

  * pick the window
  let lo = centre - 0.003
  let hi = centre + 0.003
  let ncyc = 13
  if tries = 1
    let lo = centre - 0.015
    let hi = centre + 0.015
    let ncyc = 31
  end
  if tries = 2
    let lo = centre - 0.1
    let hi = centre + 0.1
    let ncyc = 41
  end
  if coarse = 1
    let lo = -0.25
    let hi = 0
    let ncyc = 51
  end

  * apply magnitude and sign bits
  let rest = mag
  let bit = 0
  while bit < 6
    let level = rest % 2
    alterparam b$&bit = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  alterparam b6 = $&neg
  alterparam lo = $&lo
  alterparam hi = $&hi
  alterparam ncyc = $&ncyc
  reset
  let tstop = (ncyc + 2) * 1n + 0.5n
  * A 40 ps largest step stopped two codes at ff_wcs with "timestep too small" on the clock node.
  tran 20p $&tstop 0 10p

  * count zeros on the rising ramp, sampled just before each next edge
  let zeros = 0
  let cycle = 0
  while cycle < ncyc
    let tq = 2.525n + cycle * 1n + 0.9n
    meas tran qs find v(q) at=$&tq
    let zeros = zeros + (qs lt ($vsup / 2))
    let cycle = cycle + 1
  end
  set count = $&zeros
  setplot const
  destroy all
  let zeros = $count

  * take the trip point half a step below the first one, or widen the window and try again
  let inside = zeros gt 0 and zeros lt ncyc
  if coarse = 1
    let centre = lo + (zeros - 0.5) * (hi - lo) / (ncyc - 1)
    let inside = 0
    let tries = -1
    let coarse = 0
  end
  if inside = 1
    let trip[k] = lo + (zeros - 0.5) * (hi - lo) / (ncyc - 1)
    let code = signed[k]
    let tmp = 1000 * trip[k]
    echo "code $&code sign $&neg trip_mv $&tmp"
    let k = k + 1
    let tries = 0
  else
    let tries = tries + 1
    if tries gt 2
      let code = signed[k]
      echo "code $&code sign $&neg: no trip point found"
      let misses = misses + 1
      let trip[k] = centre
      let k = k + 1
      let tries = 0
    end
  end
end

* summarise range, average LSB and steps
* -0 and +0 are the same trim, so their step is printed alone and left out of the step limits.
let trip_mv = 1000 * trip
let steps = trip_mv[1, 127] - trip_mv[0, 126]
let zero_step_mv = steps[63]
let steps[63] = steps[62]
let lsb_mv = (trip_mv[127] - trip_mv[0]) / 126
let range_pos_mv = trip_mv[127] - trip_mv[64]
let range_neg_mv = trip_mv[63] - trip_mv[0]
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let monotonic = step_min_mv ge 0
if misses = 0
  echo "lsb_mv = $&lsb_mv"
  echo "range_pos_mv = $&range_pos_mv"
  echo "range_neg_mv = $&range_neg_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "step_min_mv = $&step_min_mv"
  echo "zero_step_mv = $&zero_step_mv"
  echo "monotonic = $&monotonic"
else
  echo "slicer trim: $&misses codes without a trip point, no figures printed"
end
.endc
.end
