* slicer trim transfer curve
.include ../../blocks/slicer.sp

.param vcm={vdd < 1.17 ? 0.58 : (vdd > 1.23 ? 0.65 : 0.6)}

* supplies and clock
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)

* differential input, set by the search
vinp inp 0 {vcm}
vinn inn 0 {vcm}

* trim code, set by the sweep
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
* read supply and common mode, then work in the const plot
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

  * bisect the differential trip point
  let lo = -0.1
  let hi = 0.1
  let step = 0
  while step < 11
    let mid = (lo + hi) / 2
    let vp = $vc + mid / 2
    let vn = $vc - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 10p 1.95n
    let tmp = v(q)[length(v(q)) - 1]
    set qend = $&tmp
    setplot const
    destroy all
    if $qend > $vsup / 2
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let trip[k] = 1000 * (lo + hi) / 2
  let tmp = trip[k]
  echo "code $&code trip_mv $&tmp"
  let k = k + 1
end

* summary figures
let steps = trip[1, 62] - trip[0, 61]
let lsb_mv = (trip[62] - trip[0]) / 62
let range_pos_mv = trip[62] - trip[31]
let range_neg_mv = trip[31] - trip[0]
let step_max_mv = max(steps)
let step_min_mv = min(steps)
echo "lsb_mv = $&lsb_mv"
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
.endc
.end
