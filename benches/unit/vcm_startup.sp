* vcm start-up with discharged board couplings
.include ../../blocks/rx_pad.sp
.include ../../blocks/rx_term.sp
vdd vdd 0 {vdd}

* far end at 0 V common mode, 50 ohm per side, couplings start discharged
vfar far 0 0
rfp far fp 50
rfn far fn 50
ccp fp padp 100n ic=0
ccn fn padn 100n ic=0
xpadp padp corep vdd 0 rx_pad
xpadn padn coren vdd 0 rx_pad
xterm corep coren vcm vdd 0 rx_term

.ic v(padp)=0 v(padn)=0 v(corep)=0 v(coren)=0 v(vcm)=0
.tran 0.1u 2m uic
.control
run
meas tran vcm_final find v(vcm) at=2m
let err = abs(v(vcm) - vcm_final)
meas tran t_settle_10mv when err=0.01 fall=last
meas tran vcm_at_7us find v(vcm) at=7u
print vcm_final t_settle_10mv vcm_at_7us
.endc
.end
