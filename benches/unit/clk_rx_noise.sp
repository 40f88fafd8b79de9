* clk_rx added jitter from noise at the switching point
.include ../../blocks/clk_rx.sp
.include ../../blocks/pi.sp
.option sparse

* supply
vdd vdd 0 {vdd}

* sources at the common mode put every amplifier at its threshold
vip sip 0 dc 0.6 ac 0.5 pwl(0 0.6 50p 0.9 450p 0.9 550p 0.3 950p 0.3 1050p 0.9 r=50p)
vin sin 0 dc 0.6 ac 0.5 180 pwl(0 0.6 50p 0.3 450p 0.3 550p 0.9 950p 0.9 1050p 0.3 r=50p)
vqp sqp 0 dc 0.6 pwl(0 0.6 50p 0.3 200p 0.3 300p 0.9 700p 0.9 800p 0.3 1200p 0.3 r=200p)
vqn sqn 0 dc 0.6 pwl(0 0.6 50p 0.9 200p 0.9 300p 0.3 700p 0.3 800p 0.9 1200p 0.9 r=200p)
rip sip ckip 50
rin sin ckin 50
rqp sqp ckqp 50
rqn sqn ckqn 50
xrx ckip ckin ckqp ckqn ck0 ck90 ck180 ck270 vdd 0 clk_rx

* data and edge interpolators as load
vlo lo 0 0
xpid ck0 ck90 ck180 ck270 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo ckd ckdb vdd 0 pi
xpie ck0 ck90 ck180 ck270 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo cke ckeb vdd 0 pi
cld ckd 0 50f
cldb ckdb 0 50f
cle cke 0 50f
cleb ckeb 0 50f

.control

* output noise with the clock held at its crossing point
* onoise_total is already an rms voltage, so it is taken as it is.
noise v(xrx.b0) vip dec 20 1meg 100g
let vn = onoise_total
set vn_first = "$&vn"
noise v(ck0) vip dec 20 1meg 100g
let vn = onoise_total
set vn_out = "$&vn"

* slopes at the same nodes with the clock running
tran 2p 25n
let vh = v(vdd)[0]/2
* take slopes from deriv vectors, because ngspice 45 has no deriv in meas
let dv_first = deriv(v(xrx.b0))
let dv_out = deriv(v(ck0))
meas tran t_first when v(xrx.b0)=$&vh fall=1 td=20n
meas tran slope_first find dv_first at=$&t_first
meas tran t_out when v(ck0)=$&vh rise=1 td=20n
meas tran slope_out find dv_out at=$&t_out

* figures
let jitter_first_ps = 1e12*$vn_first/abs(slope_first)
let jitter_out_ps = 1e12*$vn_out/abs(slope_out)
let vn_first_mv = 1e3*$vn_first
let vn_out_mv = 1e3*$vn_out
echo vn_first_mv = $&vn_first_mv
echo vn_out_mv = $&vn_out_mv
echo jitter_first_ps = $&jitter_first_ps
echo jitter_out_ps = $&jitter_out_ps
.endc
.end
