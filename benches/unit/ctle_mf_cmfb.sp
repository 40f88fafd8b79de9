* ctle_mf common-mode loop and output CM error
.include ../../blocks/bias_gen.sp
.include ../../blocks/ctle_mf.sp
.include ../../blocks/ctle_buf.sp
vdd vdd 0 {vdd}

* replica vcm, as in rx_term
xrepn vcm vcm 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrepp vcm vcm vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bias, one generator for each stage pair
iref1 0 ibias1 dc 50u
rref1 ibias1 0 1meg
cref1 ibias1 0 1p
xbias1 ibias1 ib_hf1 ib_mf1 ib_buf1 vdd 0 bias_gen
* sink for the four trim outputs
rhf1 ib_hf1 0 20k
iref2 0 ibias2 dc 50u
rref2 ibias2 0 1meg
cref2 ibias2 0 1p
xbias2 ibias2 ib_hf2 ib_mf2 ib_buf2 vdd 0 bias_gen
* sink for the four trim outputs
rhf2 ib_hf2 0 20k

* inputs at vcm plus a common-mode step from the stage before
ecm in0 0 vcm 0 1
vcmshift in in0 dc 0 pulse(0 0.02 10n 0.1n 0.1n 100n 200n)

* loop closed
xmf1 in in a1 b1 vcm ib_mf1 vdd 0 ctle_mf
xbuf1 a1 b1 c1 d1 vcm vcms1 ib_buf1 vdd 0 ctle_buf
cs1 c1 0 60f
cs2 d1 0 60f

* Hold the control node of the reference copy with 1 F: the operating point is unchanged and the
* loop is open at AC, so T = Zopen/Zclosed - 1 at the outputs.
xmf2 in in a2 b2 vcm ib_mf2 vdd 0 ctle_mf
xbuf2 a2 b2 c2 d2 vcm vcms2 ib_buf2 vdd 0 ctle_buf
cs3 c2 0 60f
cs4 d2 0 60f
chold xmf2.ctrl 0 1

* common-mode test current
ia1 0 a1 dc 0 ac 0.5
ib1 0 b1 dc 0 ac 0.5
ia2 0 a2 dc 0 ac 0.5
ib2 0 b2 dc 0 ac 0.5

.control
echo "ctle_mf cmfb: output CM at input CM = vcm, +20 mV, -20 mV"
op
let cm_error_mv = ((v(a1)+v(b1))/2 - v(vcm))*1000
print cm_error_mv
alter vcmshift dc=0.02
op
let cm_error_up_mv = ((v(a1)+v(b1))/2 - v(vcm))*1000
print cm_error_up_mv
alter vcmshift dc=-0.02
op
let cm_error_down_mv = ((v(a1)+v(b1))/2 - v(vcm))*1000
print cm_error_down_mv
alter vcmshift dc=0

echo "ctle_mf cmfb: loop gain"
ac dec 40 10k 10g
let t = ((v(a2)+v(b2))/(v(a1)+v(b1))) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac loop_gain_db find tdb at=10k
meas ac f_unity when tdb=0 fall=1
meas ac phase_unity find tph at=f_unity
let f_unity_mhz = f_unity/1e6
let phase_margin_deg = 180 + phase_unity
print loop_gain_db f_unity_mhz phase_margin_deg

echo "ctle_mf cmfb: settling after a 20 mV input CM step at 10 ns"
tran 20p 100n
let cm = (v(a1)+v(b1))/2 - v(vcm)
meas tran cm_final avg cm from=90n to=100n
let deviation = abs(cm - cm_final)
meas tran cm_step_peak max deviation from=10n to=100n
meas tran t_last when deviation=1m fall=last
let settle_1mv_ns = (t_last - 10n)*1e9
let cm_step_peak_mv = cm_step_peak*1000
print cm_step_peak_mv settle_1mv_ns
.endc
.end
