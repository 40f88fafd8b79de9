* rx_term legs, vcm and replica output resistance
.include ../../blocks/rx_term.sp

vdd vdd 0 {vdd}
xterm inp inn vcm vdd 0 rx_term

* leg test sources about the tap, and an ac current into the tap
vinp inp vcm dc 0
vinn inn vcm dc 0
ivcm 0 vcm dc 0 ac 1

.control
echo "term: legs at 50 mV"
alter vinp dc = 0.05
alter vinn dc = -0.05
op
let rleg_p = 0.05 / abs(i(vinp))
let rleg_n = 0.05 / abs(i(vinn))
print rleg_p rleg_n

echo "term: tap at rest"
alter vinp dc = 0
alter vinn dc = 0
op
let irep_ua = -i(vdd) * 1e6
print v(vcm) irep_ua

echo "term: tap impedance"
ac dec 10 1k 1g
let z = abs(v(vcm))
meas ac rout find z at=1k
meas ac z_1m find z at=1meg
meas ac z_100m find z at=100meg
.endc
.end
