* slicer trim transfer curve
.include ../../blocks/slicer.sp

* pick vcm for the corner from its supply
.param vcm={vdd < 1.17 ? 0.58 : (vdd > 1.23 ? 0.65 : 0.6)}

* drive supply and clock
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)

* set input and trim code from the control block
vinp inp 0 {vcm}
vinn inn 0 {vcm}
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
* read supply and common mode, then keep every vector in the const plot
op
let tmp = v(vdd)
set vsup = $&tmp
let tmp = v(inp)
set vc = $&tmp
setplot const
destroy all

let codes = vector(63) - 31
let trip = vector(63)
let k = 0
while k < 63
  let code = codes[k]
  let b = abs(code)

  * apply magnitude and sign bits
  let bit = 0
  while bit < 5
    let level = $vsup * (b % 2)
    alter vt$&bit dc = $&level
    let b = floor(b / 2)
    let bit = bit + 1
  end
  if code < 0
    alter vt5 dc = $vsup
  else
    alter vt5 dc = 0
  end

  * bisect on the last three of seven decisions
  * Count two ones in three as above. Near its trip point the slicer alternates because of about 0.4 mV of
  * memory, and the first four cycles are left out while vref settles to the new code. After the first code
  * the bracket starts 10 mV wide above the last trip, and a result on its edge is bisected again from 200 mV.
  let wide = 1
  if k > 0
    let wide = 0
  end
  let pass = 0
  while pass < 2
    if wide = 1
      let lo = -0.1
      let hi = 0.1
      let nstep = 11
    else
      let lo = trip[k - 1] / 1000 - 0.001
      let hi = trip[k - 1] / 1000 + 0.009
      let nstep = 7
    end
    let step = 0
    while step < nstep
      let mid = (lo + hi) / 2
      let vp = $vc + mid / 2
      let vn = $vc - mid / 2
      alter vinp dc = $&vp
      alter vinn dc = $&vn
      tran 10p 7n 0 10p
      let ones = 0
      let cycle = 4
      while cycle < 7
        let tq = cycle * 1n + 0.95n
        meas tran qs find v(q) at=$&tq
        let ones = ones + (qs gt ($vsup / 2))
        let cycle = cycle + 1
      end
      set count = $&ones
      setplot const
      destroy all
      if $count > 1
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
    end
    let pass = pass + 1
    if wide = 0
      let edge_lo = trip[k - 1] / 1000 - 0.00095
      let edge_hi = trip[k - 1] / 1000 + 0.00895
      if lo < edge_lo or hi > edge_hi
        let wide = 1
      else
        let pass = 2
      end
    else
      let pass = 2
    end
  end
  let trip[k] = 1000 * (lo + hi) / 2
  let tmp = trip[k]
  echo "code $&code trip_mv $&tmp"
  let k = k + 1
end

* summarise range, average LSB and steps
let steps = trip[1, 62] - trip[0, 61]
let lsb_mv = (trip[62] - trip[0]) / 62
let range_pos_mv = trip[62] - trip[31]
let range_neg_mv = trip[31] - trip[0]
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let monotonic = step_min_mv ge 0
echo "lsb_mv = $&lsb_mv"
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "monotonic = $&monotonic"
.endc
.end
