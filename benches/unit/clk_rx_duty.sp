* clk_rx duty cycle and quadrature
.include ../../blocks/clk_rx.sp
.include ../../blocks/pi.sp

* supplies, one for the receiver alone
vdd vdd 0 {vdd}
vrx vddrx 0 {vdd}

* quadrature sources, 50 ohm per side, start at the common mode
vip sip 0 pwl(0 0.6 50p 0.9 450p 0.9 550p 0.3 950p 0.3 1050p 0.9 r=50p)
vin sin 0 pwl(0 0.6 50p 0.3 450p 0.3 550p 0.9 950p 0.9 1050p 0.3 r=50p)
vqp sqp 0 pwl(0 0.6 50p 0.3 200p 0.3 300p 0.9 700p 0.9 800p 0.3 1200p 0.3 r=200p)
vqn sqn 0 pwl(0 0.6 50p 0.9 200p 0.9 300p 0.3 700p 0.3 800p 0.9 1200p 0.9 r=200p)
rip sip ckip 50
rin sin ckin 50
rqp sqp ckqp 50
rqn sqn ckqn 50

* receiver
xrx ckip ckin ckqp ckqn ck0 ck90 ck180 ck270 vddrx 0 clk_rx

* data and edge interpolators as load, both at code 0
vlo lo 0 0
xpid ck0 ck90 ck180 ck270 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo ckd ckdb vdd 0 pi
xpie ck0 ck90 ck180 ck270 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo cke ckeb vdd 0 pi
cld ckd 0 50f
cldb ckdb 0 50f
cle cke 0 50f
cleb ckeb 0 50f

.control
tran 2p 34n
let vh = v(vdd)[0]/2

* duty after 10 ns, to show the couplings have settled
meas tran e0 when v(ck0)=$&vh rise=1 td=10n
meas tran e1 when v(ck0)=$&vh fall=1 td=$&e0
meas tran e2 when v(ck0)=$&vh rise=1 td=$&e1
let duty0_10ns_pct = 100*(e1-e0)/(e2-e0)

* edges after 30 ns of warm-up
meas tran r0 when v(ck0)=$&vh rise=1 td=30n
meas tran f0 when v(ck0)=$&vh fall=1 td=$&r0
meas tran r0b when v(ck0)=$&vh rise=1 td=$&f0
meas tran r90 when v(ck90)=$&vh rise=1 td=$&r0
meas tran f90 when v(ck90)=$&vh fall=1 td=$&r90
meas tran r90b when v(ck90)=$&vh rise=1 td=$&f90
meas tran r180 when v(ck180)=$&vh rise=1 td=$&r0
meas tran r270 when v(ck270)=$&vh rise=1 td=$&r0
meas tran irx avg i(vrx) from=30n to=34n

* figures
let duty0_pct = 100*(f0-r0)/(r0b-r0)
let duty90_pct = 100*(f90-r90)/(r90b-r90)
let q90_ps = 1e12*(r90-r0)-250
let q180_ps = 1e12*(r180-r90)-250
let q270_ps = 1e12*(r270-r180)-250
let q360_ps = 1e12*(r0b-r270)-250
let rx_mw = -1e3*irx*v(vdd)[0]
echo duty0_10ns_pct = $&duty0_10ns_pct
echo duty0_pct = $&duty0_pct
echo duty90_pct = $&duty90_pct
echo q90_ps = $&q90_ps
echo q180_ps = $&q180_ps
echo q270_ps = $&q270_ps
echo q360_ps = $&q360_ps
echo rx_mw = $&rx_mw
.endc
.end
