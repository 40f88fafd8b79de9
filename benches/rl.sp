* rl differential input return loss at the die pads
.include ../blocks/levels/ctle.sp
.include ../blocks/levels/rx_afe.sp

* supply and bias, 50 uA through 1 Mohm || 1 pF
vdd vdd 0 {vdd}
ibias 0 ibias 50u
rbias ibias 0 1meg
cbias ibias 0 1p

* normal mode, mid code
.param code=8
ven0 en0 0 {(0 < code) ? vdd : 0}
ven1 en1 0 {(1 < code) ? vdd : 0}
ven2 en2 0 {(2 < code) ? vdd : 0}
ven3 en3 0 {(3 < code) ? vdd : 0}
ven4 en4 0 {(4 < code) ? vdd : 0}
ven5 en5 0 {(5 < code) ? vdd : 0}
ven6 en6 0 {(6 < code) ? vdd : 0}
ven7 en7 0 {(7 < code) ? vdd : 0}
ven8 en8 0 {(8 < code) ? vdd : 0}
ven9 en9 0 {(9 < code) ? vdd : 0}
ven10 en10 0 {(10 < code) ? vdd : 0}
ven11 en11 0 {(11 < code) ? vdd : 0}
ven12 en12 0 {(12 < code) ? vdd : 0}
ven13 en13 0 {(13 < code) ? vdd : 0}
ven14 en14 0 {(14 < code) ? vdd : 0}
vcal cal 0 0

* differential drive, 50 ohm per side, held at the pads' common mode by the coupling caps
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp cp 50
rsn sn cn 50
ccp cp rxp 100n
ccn cn rxn 100n
xafe rxp rxn vinp vinn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm vcms ibias vdd 0 rx_afe
cvinp vinp 0 60f
cvinn vinn 0 60f
* slicer trim bias, 10 uA into about 0.6 V

.control
ac dec 40 10meg 1g
* reference plane at the pads, behind the couplings
let zdiff = v(rxp,rxn) / (-i(vsp))
let s11 = (zdiff - 100) / (zdiff + 100)
let rl = db(s11)
meas ac rl_db max rl
.endc
.end
