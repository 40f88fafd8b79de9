* deser word order after reset
.include ../../blocks/deser.sp

.param tcq=60p
vdd vdd 0 {vdd}

* half-rate clocks, 50 ps edges: ckd rises at 1 ns + n ns, cke 250 ps later, and the complements
* start high so that the operating point sees consistent clock phases
vckd ckd 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
vcke cke 0 pulse(0 {vdd} 1.225n 50p 50p 450p 1n)
vckdb ckdb 0 pulse({vdd} 0 0.975n 50p 50p 450p 1n)
vckeb ckeb 0 pulse({vdd} 0 1.225n 50p 50p 450p 1n)

* slicer outputs: one PRBS9 stream interleaved d0 e0 d1 e1, each sample tcq after its clock
vd0 d0 0 pwl(0.000n 0 2.980n 0 3.020n {vdd} 4.980n {vdd} 5.020n 0 5.980n 0 6.020n {vdd} 6.980n {vdd}
+ 7.020n 0 10.980n 0 11.020n {vdd} 13.980n {vdd} 14.020n 0 14.980n 0 15.020n {vdd} 18.980n {vdd}
+ 19.020n 0 22.980n 0 23.020n {vdd} 31.980n {vdd} 32.020n 0 36.980n 0 37.020n {vdd} 40.980n {vdd}
+ 41.020n 0 41.980n 0 42.020n {vdd} 46.980n {vdd} 47.020n 0 49.980n 0 50.020n {vdd} 50.980n {vdd}
+ 51.020n 0 51.980n 0 52.020n {vdd}) td={tcq}
ve0 e0 0 pwl(0.000n 0 2.230n 0 2.270n {vdd} 3.230n {vdd} 3.270n 0 4.230n 0 4.270n {vdd} 5.230n {vdd}
+ 5.270n 0 6.230n 0 6.270n {vdd} 9.230n {vdd} 9.270n 0 12.230n 0 12.270n {vdd} 13.230n {vdd} 13.270n
+ 0 15.230n 0 15.270n {vdd} 17.230n {vdd} 17.270n 0 20.230n 0 20.270n {vdd} 21.230n {vdd} 21.270n 0
+ 24.230n 0 24.270n {vdd} 25.230n {vdd} 25.270n 0 33.230n 0 33.270n {vdd} 34.230n {vdd} 34.270n 0
+ 38.230n 0 38.270n {vdd} 39.230n {vdd} 39.270n 0 42.230n 0 42.270n {vdd} 44.230n {vdd} 44.270n 0
+ 48.230n 0 48.270n {vdd} 49.230n {vdd} 49.270n 0 51.230n 0 51.270n {vdd}) td={tcq}
vd1 d1 0 pwl(0.000n 0 2.480n 0 2.520n {vdd} 8.480n {vdd} 8.520n 0 10.480n 0 10.520n {vdd} 11.480n
+ {vdd} 11.520n 0 13.480n 0 13.520n {vdd} 15.480n {vdd} 15.520n 0 16.480n 0 16.520n {vdd} 17.480n
+ {vdd} 17.520n 0 18.480n 0 18.520n {vdd} 19.480n {vdd} 19.520n 0 21.480n 0 21.520n {vdd} 23.480n
+ {vdd} 23.520n 0 25.480n 0 25.520n {vdd} 27.480n {vdd} 27.520n 0 34.480n 0 34.520n {vdd} 36.480n
+ {vdd} 36.520n 0 39.480n 0 39.520n {vdd} 41.480n {vdd} 41.520n 0 43.480n 0 43.520n {vdd} 44.480n
+ {vdd} 44.520n 0 45.480n 0 45.520n {vdd} 46.480n {vdd} 46.520n 0 49.480n 0 49.520n {vdd} 51.480n
+ {vdd} 51.520n 0 52.480n 0 52.520n {vdd}) td={tcq}
ve1 e1 0 pwl(0.000n 0 2.730n 0 2.770n {vdd} 4.730n {vdd} 4.770n 0 9.730n 0 9.770n {vdd} 10.730n
+ {vdd} 10.770n 0 11.730n 0 11.770n {vdd} 13.730n {vdd} 13.770n 0 14.730n 0 14.770n {vdd} 15.730n
+ {vdd} 15.770n 0 16.730n 0 16.770n {vdd} 21.730n {vdd} 21.770n 0 22.730n 0 22.770n {vdd} 23.730n
+ {vdd} 23.770n 0 24.730n 0 24.770n {vdd} 25.730n {vdd} 25.770n 0 26.730n 0 26.770n {vdd} 27.730n
+ {vdd} 27.770n 0 28.730n 0 28.770n {vdd} 29.730n {vdd} 29.770n 0 35.730n 0 35.770n {vdd} 36.730n
+ {vdd} 36.770n 0 37.730n 0 37.770n {vdd} 38.730n {vdd} 38.770n 0 40.730n 0 40.770n {vdd} 41.730n
+ {vdd} 41.770n 0 42.730n 0 42.770n {vdd} 43.730n {vdd} 43.770n 0 44.730n 0 44.770n {vdd} 48.730n
+ {vdd} 48.770n 0 50.730n 0 50.770n {vdd} 51.730n {vdd} 51.770n 0 52.730n 0 52.770n {vdd}) td={tcq}

* reset released between clock edges
vrstn rstn 0 pwl(0 0 5.3n 0 5.34n {vdd})

xdut d0 d1 e0 e1 ckd ckdb cke ckeb rstn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7 clk250 vdd 0 deser

* logic input and route on every output
cl_dout0 dout0 0 10f
cl_eout0 eout0 0 10f
cl_dout1 dout1 0 10f
cl_eout1 eout1 0 10f
cl_dout2 dout2 0 10f
cl_eout2 eout2 0 10f
cl_dout3 dout3 0 10f
cl_eout3 eout3 0 10f
cl_dout4 dout4 0 10f
cl_eout4 eout4 0 10f
cl_dout5 dout5 0 10f
cl_eout5 eout5 0 10f
cl_dout6 dout6 0 10f
cl_eout6 eout6 0 10f
cl_dout7 dout7 0 10f
cl_eout7 eout7 0 10f
cl_clk250 clk250 0 10f

.control
save v(dout0) v(eout0) v(dout1) v(eout1) v(dout2) v(eout2) v(dout3) v(eout3) v(dout4) v(eout4) v(dout5) v(eout5) v(dout6) v(eout6) v(dout7) v(eout7) v(clk250) v(vdd) i(vdd)
let nwords = 10
foreach tq 60p 250p
  alterparam tcq=$tq
  reset
  tran 5p 46n
  linearize
compose pattern values 0 0 0 0 0 1 1 1 1 0 1 1 1 1 1 0 0 0 1 0 1 1 1 0 0 1 1 0 0 1 0 0 0 0 0 1 0 0 1
+ 0 1 0 0 1 1 1 0 1 1 0 1 0 0 0 1 1 1 1 0 0 1 1 1 1 1 0 0 1 1 0 1 1 0 0 0 1 0 1 0 1 0 0 1 0 0 0 1 1
+ 1 0 0 0 1 1 0 1 1 0 1 0 1 0 1 1 1 0 0 0 1 0 0 1 1 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0
+ 0 1 1 0 0 0 0 1 0 0 1 1 1 0 0 1 0 1 0 1 0 1 1 0 0 0 0 1 1 0 1 1 1 1 0 1 0 0 1 1 0 1 1 1 0 0 1 0 0
+ 0 1 0 1 0 0 0 0 1 0 1 0 1 1 0 1 0 0 1 1 1 1
  let npat = length(pattern)
  let vth = 0.5*v(vdd)[0]
  let step = 5p
  echo "deser_words: tcq $tq done, checking {$&nwords} words"

  * every output low inside reset
  let idx = floor(4n/step + 0.5)
  let high_in_reset = 0
  foreach nm dout0 eout0 dout1 eout1 dout2 eout2 dout3 eout3 dout4 eout4 dout5 eout5 dout6 eout6 dout7 eout7
    let high_in_reset = high_in_reset + (v($nm)[idx] gt vth)
  end

  * sample the outputs at each clk250 rising edge in time order
  let bits = vector(nwords*16)
  let tedge = vector(nwords)
  let k = 1
  while k <= nwords
    meas tran tk when v(clk250)=$&vth rise=$&k
    let tedge[k-1] = tk
    let idx = floor(tk/step + 0.5)
    let j = 0
    foreach nm dout0 eout0 dout1 eout1 dout2 eout2 dout3 eout3 dout4 eout4 dout5 eout5 dout6 eout6 dout7 eout7
      let bits[16*(k-1)+j] = v($nm)[idx] gt vth
      let j = j + 1
    end
    let k = k + 1
  end

  * first word out of reset
  let first = -1
  let k = nwords - 1
  while k >= 0
    let word = bits[16*k,16*k+15]
    if vecmax(word) > 0
      let first = k
    end
    let k = k - 1
  end
  if first < 0
    let first = 0
  end

  * align it to the pattern at a d0 sample, and exactly one offset may fit
  let word = bits[16*first,16*first+15]
  let offset = -1
  let matches = 0
  let o = 0
  while o <= npat - 16
    let window = pattern[o,o+15]
    if vecmax(abs(word - window)) = 0
      let matches = matches + 1
      let offset = o
    end
    let o = o + 4
  end

  * compare every later word
  let errors = 0
  let checked = 0
  let k = first + 1
  while k < nwords
    let base = offset + 16*(k - first)
    if base + 15 < npat
      let word = bits[16*k,16*k+15]
      let window = pattern[base,base+15]
      let errors = errors + 16*mean(abs(word - window))
      let checked = checked + 1
    end
    let k = k + 1
  end

  * latency from the ckd edge that sampled dout0 to the clk250 edge that presents it
  let latency_ps = (tedge[first] - (1n + 1n*offset/4))*1e12
  let period_ps = (tedge[nwords-1] - tedge[0])/(nwords-1)*1e12

  meas tran ivdd avg i(vdd) from=14n to=46n
  let power_mw = -ivdd*v(vdd)[0]*1e3

  let ok = (high_in_reset = 0) & (first <= 3) & (matches = 1) & (errors = 0) & (checked >= 5)
  echo "high_in_reset_$tq = $&high_in_reset"
  echo "first_word_$tq = $&first"
  echo "offset_matches_$tq = $&matches"
  echo "words_checked_$tq = $&checked"
  echo "bit_errors_$tq = $&errors"
  echo "latency_ps_$tq = $&latency_ps"
  echo "clk250_period_ps_$tq = $&period_ps"
  echo "power_mw_$tq = $&power_mw"
  echo "order_ok_$tq = $&ok"
end
.endc
.end
