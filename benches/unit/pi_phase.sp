* pi phase against code with clk_rx in front
.include ../../blocks/clk_rx.sp
.include ../../blocks/pi.sp

* supplies, one for the data interpolator alone
vdd vdd 0 {vdd}
vpi vddpi 0 {vdd}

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

* data interpolator steps through the 64 codes, 2 ns each after 8 ns at code 0
vdsa dsa 0 pwl(0n 0 40n 0 40.02n {vdd} 104n {vdd} 104.02n 0)
vdsb dsb 0 pwl(0n 0 72n 0 72.02n {vdd})
vdw0 dw0 0 pwl(0n 0 10n 0 10.02n {vdd} 72n {vdd} 72.02n 0 74n 0 74.02n {vdd})
vdw1 dw1 0 pwl(0n 0 12n 0 12.02n {vdd} 70n {vdd} 70.02n 0 76n 0 76.02n {vdd} 134n {vdd} 134.02n 0)
vdw2 dw2 0 pwl(0n 0 14n 0 14.02n {vdd} 68n {vdd} 68.02n 0 78n 0 78.02n {vdd} 132n {vdd} 132.02n 0)
vdw3 dw3 0 pwl(0n 0 16n 0 16.02n {vdd} 66n {vdd} 66.02n 0 80n 0 80.02n {vdd} 130n {vdd} 130.02n 0)
vdw4 dw4 0 pwl(0n 0 18n 0 18.02n {vdd} 64n {vdd} 64.02n 0 82n 0 82.02n {vdd} 128n {vdd} 128.02n 0)
vdw5 dw5 0 pwl(0n 0 20n 0 20.02n {vdd} 62n {vdd} 62.02n 0 84n 0 84.02n {vdd} 126n {vdd} 126.02n 0)
vdw6 dw6 0 pwl(0n 0 22n 0 22.02n {vdd} 60n {vdd} 60.02n 0 86n 0 86.02n {vdd} 124n {vdd} 124.02n 0)
vdw7 dw7 0 pwl(0n 0 24n 0 24.02n {vdd} 58n {vdd} 58.02n 0 88n 0 88.02n {vdd} 122n {vdd} 122.02n 0)
vdw8 dw8 0 pwl(0n 0 26n 0 26.02n {vdd} 56n {vdd} 56.02n 0 90n 0 90.02n {vdd} 120n {vdd} 120.02n 0)
vdw9 dw9 0 pwl(0n 0 28n 0 28.02n {vdd} 54n {vdd} 54.02n 0 92n 0 92.02n {vdd} 118n {vdd} 118.02n 0)
vdw10 dw10 0 pwl(0n 0 30n 0 30.02n {vdd} 52n {vdd} 52.02n 0 94n 0 94.02n {vdd} 116n {vdd} 116.02n 0)
vdw11 dw11 0 pwl(0n 0 32n 0 32.02n {vdd} 50n {vdd} 50.02n 0 96n 0 96.02n {vdd} 114n {vdd} 114.02n 0)
vdw12 dw12 0 pwl(0n 0 34n 0 34.02n {vdd} 48n {vdd} 48.02n 0 98n 0 98.02n {vdd} 112n {vdd} 112.02n 0)
vdw13 dw13 0 pwl(0n 0 36n 0 36.02n {vdd} 46n {vdd} 46.02n 0 100n 0 100.02n {vdd} 110n {vdd} 110.02n 0)
vdw14 dw14 0 pwl(0n 0 38n 0 38.02n {vdd} 44n {vdd} 44.02n 0 102n 0 102.02n {vdd} 108n {vdd} 108.02n 0)
vdw15 dw15 0 pwl(0n 0 40n 0 40.02n {vdd} 42n {vdd} 42.02n 0 104n 0 104.02n {vdd} 106n {vdd} 106.02n 0)
xpid ck0 ck90 ck180 ck270 dsa dsb dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13 dw14 dw15 ckd ckdb vddpi 0 pi

* edge interpolator 16 codes later
vesa esa 0 pwl(0n {vdd} 72n {vdd} 72.02n 0)
vesb esb 0 pwl(0n 0 40n 0 40.02n {vdd} 104n {vdd} 104.02n 0)
vew0 ew0 0 pwl(0n {vdd} 40n {vdd} 40.02n 0 42n 0 42.02n {vdd} 104n {vdd} 104.02n 0 106n 0 106.02n {vdd})
vew1 ew1 0 pwl(0n {vdd} 38n {vdd} 38.02n 0 44n 0 44.02n {vdd} 102n {vdd} 102.02n 0 108n 0 108.02n {vdd})
vew2 ew2 0 pwl(0n {vdd} 36n {vdd} 36.02n 0 46n 0 46.02n {vdd} 100n {vdd} 100.02n 0 110n 0 110.02n {vdd})
vew3 ew3 0 pwl(0n {vdd} 34n {vdd} 34.02n 0 48n 0 48.02n {vdd} 98n {vdd} 98.02n 0 112n 0 112.02n {vdd})
vew4 ew4 0 pwl(0n {vdd} 32n {vdd} 32.02n 0 50n 0 50.02n {vdd} 96n {vdd} 96.02n 0 114n 0 114.02n {vdd})
vew5 ew5 0 pwl(0n {vdd} 30n {vdd} 30.02n 0 52n 0 52.02n {vdd} 94n {vdd} 94.02n 0 116n 0 116.02n {vdd})
vew6 ew6 0 pwl(0n {vdd} 28n {vdd} 28.02n 0 54n 0 54.02n {vdd} 92n {vdd} 92.02n 0 118n 0 118.02n {vdd})
vew7 ew7 0 pwl(0n {vdd} 26n {vdd} 26.02n 0 56n 0 56.02n {vdd} 90n {vdd} 90.02n 0 120n 0 120.02n {vdd})
vew8 ew8 0 pwl(0n {vdd} 24n {vdd} 24.02n 0 58n 0 58.02n {vdd} 88n {vdd} 88.02n 0 122n 0 122.02n {vdd})
vew9 ew9 0 pwl(0n {vdd} 22n {vdd} 22.02n 0 60n 0 60.02n {vdd} 86n {vdd} 86.02n 0 124n 0 124.02n {vdd})
vew10 ew10 0 pwl(0n {vdd} 20n {vdd} 20.02n 0 62n 0 62.02n {vdd} 84n {vdd} 84.02n 0 126n 0 126.02n {vdd})
vew11 ew11 0 pwl(0n {vdd} 18n {vdd} 18.02n 0 64n 0 64.02n {vdd} 82n {vdd} 82.02n 0 128n 0 128.02n {vdd})
vew12 ew12 0 pwl(0n {vdd} 16n {vdd} 16.02n 0 66n 0 66.02n {vdd} 80n {vdd} 80.02n 0 130n 0 130.02n {vdd})
vew13 ew13 0 pwl(0n {vdd} 14n {vdd} 14.02n 0 68n 0 68.02n {vdd} 78n {vdd} 78.02n 0 132n 0 132.02n {vdd})
vew14 ew14 0 pwl(0n {vdd} 12n {vdd} 12.02n 0 70n 0 70.02n {vdd} 76n {vdd} 76.02n 0 134n 0 134.02n {vdd})
vew15 ew15 0 pwl(0n {vdd} 10n {vdd} 10.02n 0 72n 0 72.02n {vdd} 74n {vdd} 74.02n 0)
xpie ck0 ck90 ck180 ck270 esa esb ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7 ew8 ew9 ew10 ew11 ew12 ew13 ew14 ew15 cke ckeb vdd 0 pi

* two slicer clock inputs and the deserialiser on every output
cld ckd 0 50f
cldb ckdb 0 50f
cle cke 0 50f
cleb ckeb 0 50f

.control
* stop past the last code's ckdb rise at the fastest crossings
tran 2p 137n
let vh = v(vdd)[0]/2
let phase = vector(64)*0
let skew = vector(64)*0
let ckb_spacing = vector(64)*0
let edge_spacing = vector(64)*0
let missing = 0

* measure each code after 1 ns of settling
let k = 0
repeat 64
  let tw = 8n + k*2n + 1n
  let tck = 0
  meas tran tck when v(ckd)=$&vh rise=1 td=$&tw
  if tck < tw
    let missing = missing + 1
  end
  let tb = tck - 1n
  let th = tck - 500p
  meas tran tref when v(ck0)=$&vh rise=1 td=$&tb
  meas tran tfall when v(ckdb)=$&vh fall=1 td=$&th
  meas tran trise when v(ckdb)=$&vh rise=1 td=$&tck
  meas tran tedge when v(cke)=$&vh rise=1 td=$&tck
  let phase[k] = (tck - tref)*1e12
  let skew[k] = (tfall - tck)*1e12
  let ckb_spacing[k] = (trise - tck)*1e12
  let edge_spacing[k] = (tedge - tck)*1e12
  let p = phase[k]
  echo code $&k phase_ps $&p
  let k = k + 1
end
* unwrap into one rising sequence
let k = 1
repeat 63
  if phase[k] < phase[k-1] - 500
    let phase[k] = phase[k] + 1000
  end
  let k = k + 1
end

* steps, the last one wrapping back to code 0
let lsb = 1000/64
let step = vector(64)*0
let k = 0
repeat 63
  let step[k] = phase[k+1] - phase[k]
  let k = k + 1
end
let step[63] = phase[0] + 1000 - phase[63]

* count reversals and codes inside one period
let reversals = 0
let codes_per_period = 0
let k = 0
repeat 64
  if step[k] <= 0
    let reversals = reversals + 1
  end
  if phase[k] - phase[0] < 1000
    let codes_per_period = codes_per_period + 1
  end
  let k = k + 1
end

* nonlinearity against the ideal 15.625 ps step, offset removed
let code = vector(64)
let error = phase - code*lsb
let error = error - mean(error)
let inl_deg = vecmax(abs(error))*0.36
let dnl_lsb = vecmax(abs(step/lsb - 1))
let delay_ps = phase[0]

* ck to ckb and data to edge spacing over the codes
let skew_ps = vecmax(abs(skew))
let ckb_spread_ps = vecmax(ckb_spacing) - vecmin(ckb_spacing)
let edge_spread_ps = vecmax(edge_spacing) - vecmin(edge_spacing)
let edge_mean_ps = mean(edge_spacing)
let ckb_mean_ps = mean(ckb_spacing)

* data interpolator power over the sweep
meas tran ipi avg i(vpi) from=8n to=136n
let pi_mw = -1e3*ipi*v(vdd)[0]

* figures
echo missing_edges = $&missing
echo codes_per_period = $&codes_per_period
echo reversals = $&reversals
echo inl_deg = $&inl_deg
echo dnl_lsb = $&dnl_lsb
echo delay_ps = $&delay_ps
echo skew_ps = $&skew_ps
echo ckb_spread_ps = $&ckb_spread_ps
echo ckb_mean_ps = $&ckb_mean_ps
echo edge_mean_ps = $&edge_mean_ps
echo edge_spread_ps = $&edge_spread_ps
echo pi_mw = $&pi_mw
.endc
.end
