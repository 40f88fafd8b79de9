* ctle_buf common-mode loop and output CM error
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

* inputs at vcm plus a common-mode step from the stage before
ecm in0 0 vcm 0 1
vcmshift in in0 dc 0 pulse(0 0.02 10n 0.1n 0.1n 100n 200n)

* loop closed, into four slicer inputs a side
xbuf1 in in c1 d1 vcm vcms1 ib_buf1 vdd 0 ctle_buf
cs1 c1 0 60f
cs2 d1 0 60f

* Hold the control node of the reference copy with 1 F: the operating point is unchanged and the
* loop is open at AC, so T = Zopen/Zclosed - 1 at the outputs.
xbuf2 in in c2 d2 vcm vcms2 ib_buf2 vdd 0 ctle_buf
cs3 c2 0 60f
cs4 d2 0 60f
chold xbuf2.ctrl 0 1

* Freeze the slow loop that trims von_p in both copies for the AC analysis, so the loop gain is the
* CM loop's own; the transient runs with that loop active. The holds sit on the balance amplifier's
* mirror and tail nodes, because one on bal would load ctrl through 52 kohm.
chbal1 xbuf1.bal_m 0 1
chbal2 xbuf2.bal_m 0 1
chbt1 xbuf1.bal_tail 0 1
chbt2 xbuf2.bal_tail 0 1

* slicer trim current into vcms, steady in the first copy and a step in the second
ivcms1 0 vcms1 dc 0
ivcms2 0 vcms2 dc 0 pulse(0 20u 40n 1n 1n 100n 200n)

* common-mode test current
ia1 0 c1 dc 0 ac 0.5
ib1 0 d1 dc 0 ac 0.5
ia2 0 c2 dc 0 ac 0.5
ib2 0 d2 dc 0 ac 0.5

.control
echo "ctle_buf cmfb: output CM at input CM = vcm, +20 mV, -20 mV"
op
let cm_error_mv = ((v(c1)+v(d1))/2 - v(vcms1))*1000
print cm_error_mv
alter vcmshift dc=0.02
op
let cm_error_up_mv = ((v(c1)+v(d1))/2 - v(vcms1))*1000
print cm_error_up_mv
alter vcmshift dc=-0.02
op
let cm_error_down_mv = ((v(c1)+v(d1))/2 - v(vcms1))*1000
print cm_error_down_mv
alter vcmshift dc=0
op

echo "ctle_buf cmfb: vcms with 20 uA of slicer current in and out"
let vcms_ratio = v(vcms1)/v(vdd)
print v(vcms1) vcms_ratio
let vcms_base = v(vcms1)
set vcms_zero = "$&vcms_base"
alter ivcms1 dc=20u
op
let vcms_in_mv = (v(vcms1) - $vcms_zero)*1000
let cm_error_in_mv = ((v(c1)+v(d1))/2 - v(vcms1))*1000
print vcms_in_mv cm_error_in_mv
alter ivcms1 dc=-20u
op
let vcms_out_mv = (v(vcms1) - $vcms_zero)*1000
let cm_error_out_mv = ((v(c1)+v(d1))/2 - v(vcms1))*1000
print vcms_out_mv cm_error_out_mv
alter ivcms1 dc=0

echo "ctle_buf cmfb: loop gain"
ac dec 40 10k 10g
let t = ((v(c2)+v(d2))/(v(c1)+v(d1))) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac loop_gain_db find tdb at=10k
meas ac f_unity when tdb=0 fall=1
meas ac phase_unity find tph at=f_unity
let f_unity_mhz = f_unity/1e6
let phase_margin_deg = 180 + phase_unity
print loop_gain_db f_unity_mhz phase_margin_deg

echo "ctle_buf cmfb: settling after a 20 mV input CM step at 10 ns"
alter chbal1 1e-18
alter chbal2 1e-18
alter chbt1 1e-18
alter chbt2 1e-18
tran 20p 100n
let cm = (v(c1)+v(d1))/2 - v(vcms1)
meas tran cm_final avg cm from=90n to=100n
let deviation = abs(cm - cm_final)
meas tran cm_step_peak max deviation from=10n to=100n
meas tran t_last when deviation=1m fall=last
let settle_1mv_ns = (t_last - 10n)*1e9
let cm_step_peak_mv = cm_step_peak*1000
print cm_step_peak_mv settle_1mv_ns

echo "ctle_buf cmfb: vcms after a 20 uA step of slicer current at 40 ns"
meas tran vcms_final avg v(vcms2) from=90n to=100n
let vcms_move = abs(v(vcms2) - vcms_final)
meas tran vcms_step_peak max vcms_move from=40n to=100n
let vcms_step_peak_mv = vcms_step_peak*1000
* The settling time is zero when the step never moves vcms by 1 mV.
if vcms_step_peak gt 1m
  meas tran vcms_last when vcms_move=1m fall=last
  let vcms_settle_1mv_ns = (vcms_last - 40n)*1e9
else
  let vcms_settle_1mv_ns = 0
end
print vcms_step_peak_mv vcms_settle_1mv_ns
.endc
.end
