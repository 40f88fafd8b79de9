* ctle_buf gate-drive loop margins and missing bias
.include ../../blocks/bias_gen.sp
.include ../../blocks/ctle_buf.sp
vdd vdd 0 {vdd}

* replica vcm, as in rx_term
xrepn vcm vcm 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrepp vcm vcm vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bias, one generator for each copy
iref1 0 ibias1 dc 50u
rref1 ibias1 0 1meg
cref1 ibias1 0 1p
xbias1 ibias1 ib_hf1 ib_mf1 ib_buf1 vdd 0 bias_gen
rhf1 ib_hf1 0 20k
rmf1 ib_mf1 0 20k
iref2 0 ibias2 dc 50u
rref2 ibias2 0 1meg
cref2 ibias2 0 1p
xbias2 ibias2 ib_hf2 ib_mf2 ib_buf2 vdd 0 bias_gen
rhf2 ib_hf2 0 20k
rmf2 ib_mf2 0 20k
iref3 0 ibias3 dc 50u
rref3 ibias3 0 1meg
cref3 ibias3 0 1p
xbias3 ibias3 ib_hf3 ib_mf3 ib_buf3 vdd 0 bias_gen
rhf3 ib_hf3 0 20k
rmf3 ib_mf3 0 20k

* inputs at vcm
ecm in 0 vcm 0 1

* loops closed, into four slicer inputs a side; this copy also takes the missing-bias test
vmeas vdd vdd1 dc 0
xbuf1 in in c1 d1 vcm vcms1 ib_buf1 vdd1 0 ctle_buf
cs1 c1 0 60f
cs2 d1 0 60f

* Hold the nodes after the drive loop's sense node in one copy, and the balance amplifier's mirror
* and tail in another, with 1 F: the operating point is unchanged and that loop is open at AC, so
* T = Zopen/Zclosed - 1 at the node where the test current goes in.
xbuf2 in in c2 d2 vcm vcms2 ib_buf2 vdd 0 ctle_buf
cs3 c2 0 60f
cs4 d2 0 60f
chold2n xbuf2.von_n 0 1
chold2s xbuf2.shift_n 0 1
xbuf3 in in c3 d3 vcm vcms3 ib_buf3 vdd 0 ctle_buf
cs5 c3 0 60f
cs6 d3 0 60f
chold3 xbuf3.bal_m 0 1
chold3t xbuf3.bal_tail 0 1

* test currents
isense1 0 xbuf1.sense dc 0 ac 1
isense2 0 xbuf2.sense dc 0 ac 1
ivonp1 0 xbuf1.von_p dc 0 ac 0
ivonp3 0 xbuf3.von_p dc 0 ac 0

.control
echo "ctle_buf drive: operating point"
op
let i_stage_ua = i(vmeas)*1e6
let shift_mv = (v(xbuf1.inp_n) - v(in))*1000
let von_n = v(xbuf1.von_n)
let von_p = v(xbuf1.von_p)
print i_stage_ua shift_mv von_n von_p

echo "ctle_buf drive: drive loop gain"
ac dec 20 1k 1g
let t = v(xbuf2.sense)/v(xbuf1.sense) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac drive_gain_db find tdb at=1k
meas ac drive_f_unity when tdb=0 fall=1
meas ac drive_phase find tph at=drive_f_unity
let drive_f_unity_mhz = drive_f_unity/1e6
let drive_margin_deg = 180 + drive_phase
print drive_gain_db drive_f_unity_mhz drive_margin_deg

echo "ctle_buf drive: balance loop gain"
alter @isense1[acmag]=0
alter @isense2[acmag]=0
alter @ivonp1[acmag]=1
alter @ivonp3[acmag]=1
ac dec 20 1k 1g
let t = v(xbuf3.von_p)/v(xbuf1.von_p) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac balance_gain_db find tdb at=1k
* Where the pmos side is weak (slow corners) von_p rests at the amplifier's lower limit with the
* switches fully on, and the loop has no gain to measure.
if balance_gain_db gt 0
  meas ac balance_f_unity when tdb=0 fall=1
  meas ac balance_phase find tph at=balance_f_unity
  let balance_f_unity_mhz = balance_f_unity/1e6
  let balance_margin_deg = 180 + balance_phase
  let balance_active = 1
  print balance_gain_db balance_f_unity_mhz balance_margin_deg balance_active
else
  let balance_active = 0
  print balance_gain_db balance_active
end

echo "ctle_buf drive: ibias at zero"
alter iref1 dc=0
op
let off_i_stage_ua = i(vmeas)*1e6
let off_shift_mv = (v(xbuf1.inp_n) - v(in))*1000
let off_von_n = v(xbuf1.von_n)
let off_von_p = v(xbuf1.von_p)
let off_cm_mv = ((v(c1)+v(d1))/2 - v(vcms1))*1000
let off_vcms_ratio = v(vcms1)/v(vdd)
print off_i_stage_ua off_shift_mv off_von_n off_von_p off_cm_mv off_vcms_ratio
.endc
.end
