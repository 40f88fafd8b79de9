* ctle_mf small-signal gain and shelf
.include ../../blocks/bias_gen.sp
.include ../../blocks/ctle_mf.sp
.include ../../blocks/ctle_buf.sp
vdd vdd 0 {vdd}

* replica vcm, as in rx_term
xrepn vcm vcm 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrepp vcm vcm vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bias
iref 0 ibias dc 50u
rref ibias 0 1meg
cref ibias 0 1p
xbias ibias ib_hf ib_mf ib_buf vdd 0 bias_gen
* sink for the four trim outputs
rhf ib_hf 0 20k

* differential drive at vcm
ecmp inp0 0 vcm 0 1
ecmn inn0 0 vcm 0 1
vinp inp inp0 dc 0 ac 0.5
vinn inn inn0 dc 0 ac 0.5 180

* stage under test into its real load
vmeas vdd vdd_mf dc 0
xmf inp inn mfp mfn vcm ib_mf vdd_mf 0 ctle_mf
xbuf mfp mfn outp outn vcm vcms ib_buf vdd 0 ctle_buf
cslp outp 0 60f
csln outn 0 60f

.control
echo "ctle_mf: operating point"
op
let cm_error_mv = ((v(mfp)+v(mfn))/2 - v(vcm))*1000
let power_uw = i(vmeas)*v(vdd)*1e6
let i_stage_ua = i(vmeas)*1e6
let shift_n_mv = (v(xmf.inp_n) - v(inp))*1000
let shift_p_mv = (v(inp) - v(xmf.inp_p))*1000
let von_n = v(xmf.von_n)
let von_p = v(xmf.von_p)
let src_n_mv = v(xmf.srcn)*1000
let src_p_mv = (v(vdd_mf) - v(xmf.srcp))*1000
print v(vcm) cm_error_mv power_uw i_stage_ua
let in_dc_na = i(vinp)*1e9
print shift_n_mv shift_p_mv von_n von_p src_n_mv src_p_mv in_dc_na

echo "ctle_mf: ac sweep"
ac dec 50 100k 10g
let gain = db(v(mfp)-v(mfn))
let cin = abs(imag(i(vinp)))/(pi*frequency)
meas ac gain_dc_db find gain at=100k
meas ac gain_200m_db find gain at=200meg
meas ac gain_1g_db find gain at=1g
meas ac gain_max_db max gain from=100k to=1g
meas ac flat_min_db min gain from=200meg to=1g
meas ac cin_ff find cin at=1g
meas ac gain_peak_db max gain
let shelf_db = gain_200m_db - gain_dc_db
let peak_1g_db = gain_1g_db - gain_dc_db
let droop_1g_db = gain_200m_db - gain_1g_db
let half = gain_dc_db + shelf_db/2
meas ac f_mid when gain=half rise=1
let ratio = 10^(shelf_db/20)
let fz_mhz = f_mid/sqrt(ratio)/1e6
let fp_mhz = f_mid*sqrt(ratio)/1e6
let cin_ff = cin_ff*1e15
print shelf_db peak_1g_db droop_1g_db fz_mhz fp_mhz cin_ff
.endc
.end
