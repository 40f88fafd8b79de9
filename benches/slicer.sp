* slicer input offset before and after trim
* sit at the common mode that ctle_buf holds, 0.62 vdd
.param vcm={0.62*vdd}

* ramp window and trim code, set from the control block
.param lo=-0.12 hi=0.12 ncyc=41
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0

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

* find the untrimmed trip point on a coarse and then a fine ramp
let code = 0
let lo = -0.12
let hi = 0.12
let ncyc = 41
let found = 1
let pass = 0
while pass < 2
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
  alterparam lo = $&lo
  alterparam hi = $&hi
  alterparam ncyc = $&ncyc
  reset
  let tstop = (ncyc + 2) * 1n + 0.5n
  tran 20p $&tstop 0 40p

  * count zeros on the rising ramp, sampled just before each next edge
  let zeros = 0
  let k = 0
  while k < ncyc
    let tq = 2.525n + k * 1n + 0.9n
    meas tran qs find v(q) at=$&tq
    let zeros = zeros + (qs lt ($vsup / 2))
    let k = k + 1
  end
  set count = $&zeros
  setplot const
  destroy all
  let zeros = $count

  * take the trip point half a step below the first one
  let trip = lo + (zeros - 0.5) * (hi - lo) / (ncyc - 1)
  let inside = zeros gt 0 and zeros lt ncyc
  let tmp = 1000 * trip
  if inside = 1
    echo "code $&code trip_mv $&tmp ($count zeros of $&ncyc)"
  else
    echo "code $&code: no trip point between $&lo and $&hi V ($count zeros of $&ncyc)"
  end
  let found = found * inside
  let lo = trip - 0.004
  let hi = trip + 0.004
  let ncyc = 17
  let pass = pass + 1
end
let untrimmed = trip

* search the code on a ramp of +-8 mV, up to four codes
* The first code assumes an LSB of 1.7 mV. A result inside the window gives the next code from the slope measured
* on this sample, a miss halves the bracket of codes known to lie below and above the trip point.
let lsb_guess = 0.0017
let best_code = 0
let best_trip = untrimmed
let below = -64
let above = 64
if untrimmed lt 0
  let below = 0
else
  let above = 0
end
let code = -1 * floor(untrimmed / lsb_guess + 0.5)
let trial = 0
while trial < 4
  * keep the code strictly inside the bracket and the trim range, stop when nothing is left to try
  if code ge above
    let code = above - 1
  end
  if code le below
    let code = below + 1
  end
  let code = code - (code - 63) * (code gt 63) - (code + 63) * (code lt -63)
  let trial = trial + 4 * (code le below or code ge above or abs(best_trip) lt 0.001 or found = 0)
  if trial < 4
    let lo = -0.008
    let hi = 0.008
    let ncyc = 17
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
    alterparam lo = $&lo
    alterparam hi = $&hi
    alterparam ncyc = $&ncyc
    reset
    let tstop = (ncyc + 2) * 1n + 0.5n
    tran 20p $&tstop 0 40p

    * count zeros on the rising ramp, sampled just before each next edge
    let zeros = 0
    let k = 0
    while k < ncyc
      let tq = 2.525n + k * 1n + 0.9n
      meas tran qs find v(q) at=$&tq
      let zeros = zeros + (qs lt ($vsup / 2))
      let k = k + 1
    end
    set count = $&zeros
    setplot const
    destroy all
    let zeros = $count

    * take the trip point half a step below the first one
    let trip = lo + (zeros - 0.5) * (hi - lo) / (ncyc - 1)
    let inside = zeros gt 0 and zeros lt ncyc
    let tmp = 1000 * trip
    if inside = 1
      echo "code $&code trip_mv $&tmp ($count zeros of $&ncyc)"
    else
      echo "code $&code: no trip point between $&lo and $&hi V ($count zeros of $&ncyc)"
    end

    * narrow the bracket and pick the next code
    if inside = 1
      if abs(trip) lt abs(best_trip)
        let best_code = code
        let best_trip = trip
      end
      if trip lt 0
        let below = code
      else
        let above = code
      end
      let slope = (trip - untrimmed) / code
      if slope lt 0.0003
        let slope = lsb_guess
      end
      let code = code - floor(trip / slope + 0.5)
    else
      if zeros = 0
        let below = code
      else
        let above = code
      end
      let code = floor((below + above) / 2 + 0.5)
    end
  end
  let trial = trial + 1
end

* print the figures only when the untrimmed trip point was found
if found = 1
  let offset_untrimmed_mv = 1000 * untrimmed
  let offset_trimmed_mv = 1000 * abs(best_trip)
  echo "trim_code = $&best_code"
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
  echo "offset_trimmed_mv = $&offset_trimmed_mv"
else
  echo "slicer offset bench: no untrimmed trip point between -120 and 120 mV, no figures printed"
end
.endc
.end
