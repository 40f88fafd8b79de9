* pi keeps a running clock for control words that are not codes
.include ../../blocks/clk_rx.sp
.include ../../blocks/pi.sp

* supply
vdd vdd 0 {vdd}

* quadrature sources, 50 ohm per side, start at the common mode
vip sip 0 pwl(0 0.6 50p 0.9 450p 0.9 550p 0.3 950p 0.3 1050p 0.9 r=50p)
vin sin 0 pwl(0 0.6 50p 0.3 450p 0.3 550p 0.9 950p 0.9 1050p 0.3 r=50p)
vqp sqp 0 pwl(0 0.6 50p 0.3 200p 0.3 300p 0.9 700p 0.9 800p 0.3 1200p 0.3 r=200p)
vqn sqn 0 pwl(0 0.6 50p 0.9 200p 0.9 300p 0.3 700p 0.3 800p 0.9 1200p 0.9 r=200p)
rip sip ckip 50
rin sin ckin 50
rqp sqp ckqp 50
rqn sqn ckqn 50
xrx ckip ckin ckqp ckqn ck0 ck90 ck180 ck270 vdd 0 clk_rx

* random control words (seed 11), one per window
* window 0: sa=1 sb=1 w0..w15=1001001100011000
* window 1: sa=0 sb=0 w0..w15=0001110011001110
* window 2: sa=1 sb=1 w0..w15=0100010110000001
* window 3: sa=1 sb=1 w0..w15=1001101101000000
* window 4: sa=1 sb=1 w0..w15=0010011011001100
* window 5: sa=0 sb=1 w0..w15=0000110111000000
* window 6: sa=1 sb=1 w0..w15=1010100100000110
* window 7: sa=1 sb=0 w0..w15=0001011111000010
vsa sa 0 pwl(0n {vdd} 10n {vdd} 10.02n 0 12n 0 12.02n {vdd} 18n {vdd} 18.02n 0 20n 0 20.02n {vdd})
vsb sb 0 pwl(0n {vdd} 10n {vdd} 10.02n 0 12n 0 12.02n {vdd} 22n {vdd} 22.02n 0)
vw0 w0 0 pwl(0n {vdd} 10n {vdd} 10.02n 0 14n 0 14.02n {vdd} 16n {vdd} 16.02n 0 20n 0 20.02n {vdd} 22n {vdd} 22.02n 0)
vw1 w1 0 pwl(0n 0 12n 0 12.02n {vdd} 14n {vdd} 14.02n 0)
vw2 w2 0 pwl(0n 0 16n 0 16.02n {vdd} 18n {vdd} 18.02n 0 20n 0 20.02n {vdd} 22n {vdd} 22.02n 0)
vw3 w3 0 pwl(0n {vdd} 12n {vdd} 12.02n 0 14n 0 14.02n {vdd} 16n {vdd} 16.02n 0 22n 0 22.02n {vdd})
vw4 w4 0 pwl(0n 0 10n 0 10.02n {vdd} 12n {vdd} 12.02n 0 14n 0 14.02n {vdd} 16n {vdd} 16.02n 0 18n 0 18.02n {vdd} 22n {vdd} 22.02n 0)
vw5 w5 0 pwl(0n 0 10n 0 10.02n {vdd} 14n {vdd} 14.02n 0 16n 0 16.02n {vdd} 20n {vdd} 20.02n 0 22n 0 22.02n {vdd})
vw6 w6 0 pwl(0n {vdd} 10n {vdd} 10.02n 0 14n 0 14.02n {vdd} 18n {vdd} 18.02n 0 22n 0 22.02n {vdd})
vw7 w7 0 pwl(0n {vdd} 10n {vdd} 10.02n 0 12n 0 12.02n {vdd} 16n {vdd} 16.02n 0 18n 0 18.02n {vdd})
vw8 w8 0 pwl(0n 0 10n 0 10.02n {vdd} 14n {vdd} 14.02n 0 16n 0 16.02n {vdd} 20n {vdd} 20.02n 0 22n 0 22.02n {vdd})
vw9 w9 0 pwl(0n 0 10n 0 10.02n {vdd} 12n {vdd} 12.02n 0 14n 0 14.02n {vdd} 20n {vdd} 20.02n 0 22n 0 22.02n {vdd})
vw10 w10 0 pwl(0n 0)
vw11 w11 0 pwl(0n {vdd} 10n {vdd} 10.02n 0)
vw12 w12 0 pwl(0n {vdd} 12n {vdd} 12.02n 0 16n 0 16.02n {vdd} 18n {vdd} 18.02n 0)
vw13 w13 0 pwl(0n 0 10n 0 10.02n {vdd} 12n {vdd} 12.02n 0 16n 0 16.02n {vdd} 18n {vdd} 18.02n 0 20n 0 20.02n {vdd} 22n {vdd} 22.02n 0)
vw14 w14 0 pwl(0n 0 10n 0 10.02n {vdd} 12n {vdd} 12.02n 0 20n 0 20.02n {vdd})
vw15 w15 0 pwl(0n 0 12n 0 12.02n {vdd} 14n {vdd} 14.02n 0)
xpi ck0 ck90 ck180 ck270 sa sb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 ck ckb vdd 0 pi
cl ck 0 50f
clb ckb 0 50f

.control
* run 1.5 ns past the last window, so its period finds a second edge at the slowest corners
tran 2p 25.5n
let vh = v(vdd)[0]/2
let n = 8
let running = 0
let k = 0

* a window passes with a rising edge and a swing past 10 % and 90 % of the supply
* One edge, not two: a 1 GHz clock whose phase lands late in a 1.8 ns window has only one rise there.
repeat $&n
  let t1 = 8n + k*2n + 0.2n
  let t2 = t1 + 2n - 0.2n
  let hi = 0
  let lo = 2*vh
  let e1 = 1
  let e2 = 1
  meas tran hi max v(ck) from=$&t1 to=$&t2
  meas tran lo min v(ck) from=$&t1 to=$&t2
  meas tran e1 when v(ck)=$&vh rise=1 td=$&t1
  meas tran e2 when v(ck)=$&vh rise=2 td=$&t1
  * lt and gt, because ngspice reads < and > in a control line as redirection
  let ok = (e1 lt t2) & (hi gt 1.8*vh) & (lo lt 0.2*vh)
  let period_ps = (e2 - e1)*1e12
  echo window $&k high $&hi low $&lo period_ps $&period_ps running $&ok
  let running = running + ok
  let k = k + 1
end
echo running_windows = $&running of $&n
.endc
.end
