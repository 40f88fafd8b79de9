* ctle_mf and ctle_buf in cascade
.include ../../blocks/bias_gen.sp
.include ../../blocks/ctle_mf.sp
.include ../../blocks/ctle_buf.sp
vdd vdd 0 {vdd}

* replica vcm, as in rx_term
xrepn vcm vcm 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrepp vcm vcm vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bias, with 20 kohm in place of ctle_hf
iref 0 ibias dc 50u
rref ibias 0 1meg
cref ibias 0 1p
vmbias vdd vdd_bias dc 0
xbias ibias ib_hf ib_mf ib_buf vdd_bias 0 bias_gen
* sink for the four trim outputs
rhf ib_hf 0 20k

* differential drive at vcm
ecmp inp0 0 vcm 0 1
ecmn inn0 0 vcm 0 1
vinp inp inp0 dc 0 ac 0.5
vinn inn inn0 dc 0 ac 0.5 180

* two stages into four slicer inputs a side
vmmf vdd vdd_mf dc 0
vmbuf vdd vdd_buf dc 0
xmf inp inn mfp mfn vcm ib_mf vdd_mf 0 ctle_mf
xbuf mfp mfn outp outn vcm vcms ib_buf vdd_buf 0 ctle_buf
cslp outp 0 60f
csln outn 0 60f

.control
echo "cascade: operating point and power"
op
let mf_uw = i(vmmf)*v(vdd)*1e6
let buf_uw = i(vmbuf)*v(vdd)*1e6
let bias_uw = i(vmbias)*v(vdd)*1e6
let total_uw = mf_uw + buf_uw + bias_uw
let mf_i_ua = i(vmmf)*1e6
let buf_i_ua = i(vmbuf)*1e6
let out_cm_error_mv = ((v(outp)+v(outn))/2 - v(vcms))*1000
let out_offset_mv = (v(outp)-v(outn))*1000
print mf_uw buf_uw bias_uw total_uw mf_i_ua buf_i_ua out_cm_error_mv out_offset_mv

echo "cascade: ac sweep"
ac dec 50 100k 20g
let gain = db(v(outp)-v(outn))
meas ac gain_dc_db find gain at=100k
meas ac gain_200m_db find gain at=200meg
meas ac gain_1g_db find gain at=1g
meas ac gain_max_db max gain
let peak_1g_db = gain_1g_db - gain_dc_db
let minus3 = gain_max_db - 3
meas ac bw_3db when gain=minus3 fall=last
let bw_ghz = bw_3db/1e9
print peak_1g_db bw_ghz

echo "cascade: ibias at zero"
alter iref dc=0
op
let off_mf_ua = i(vmmf)*1e6
let off_buf_ua = i(vmbuf)*1e6
let off_mfp = v(mfp)
let off_mfn = v(mfn)
let off_outp = v(outp)
let off_outn = v(outn)
print off_mf_ua off_buf_ua off_mfp off_mfn off_outp off_outn
.endc
.end
