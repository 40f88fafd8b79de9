* slicer input offset before and after trim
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

* tasks: 0 untrimmed trip, 1 to 6 code search at zero input, 7 and 8 trips of the two codes found
let lo_code = -31
let hi_code = 31
let trips = vector(3)
let task = 0
while task < 9
  if task = 0
    let code = 0
  end
  if task > 0
    let code = floor((lo_code + hi_code) / 2)
  end
  if task = 7
    let code = lo_code
  end
  if task = 8
    let code = hi_code
  end

  * apply magnitude and sign bits
  let b = abs(code)
  let bit = 0
  while bit < 5
    let level = $vsup * (b % 2)
    alter vt$&bit dc = $&level
    let b = floor(b / 2)
    let bit = bit + 1
  end
  let level = $vsup * floor((abs(code) - code) / (2 * abs(code) + 1) + 0.5)
  alter vt5 dc = $&level

  * move the code bracket on four decisions at zero input, after three cycles for vref to settle
  if task > 0
    if task < 7
      alter vinp dc = $vc
      alter vinn dc = $vc
      tran 5p 8n 0 5p
      let ones = 0
      let cycle = 4
      while cycle < 8
        let tq = cycle * 1n + 0.95n
        meas tran qs find v(q) at=$&tq
        let ones = ones + (qs gt ($vsup / 2))
        let cycle = cycle + 1
      end
      set count = $&ones
      setplot const
      destroy all
      if $count > 1
        let lo_code = code
      else
        let hi_code = code
      end
    end
  end

  * bisect the trip point to 0.1 mV, two ones in four count as above
  if task = 0 or task > 6
    let lo = -0.1
    let hi = 0.1
    let step = 0
    while step < 11
      let mid = (lo + hi) / 2
      let vp = $vc + mid / 2
      let vn = $vc - mid / 2
      alter vinp dc = $&vp
      alter vinn dc = $&vn
      tran 5p 8n 0 5p
      let ones = 0
      let cycle = 4
      while cycle < 8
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
    let slot = task - 6
    if task = 0
      let slot = 0
    end
    let trips[slot] = 1000 * (lo + hi) / 2
    let tmp = trips[slot]
    echo "code $&code trip_mv $&tmp"
  end
  let task = task + 1
end

* keep the code with the smaller offset
let offset_untrimmed_mv = trips[0]
let offset_trimmed_mv = abs(trips[1])
let best_code = lo_code
if abs(trips[2]) < abs(trips[1])
  let offset_trimmed_mv = abs(trips[2])
  let best_code = hi_code
end
echo "trim_code = $&best_code"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
.endc
.end
