* ctle_buf small-signal gain into the slicers
.include ../../blocks/bias_gen.sp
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
rhf ib_hf 0 20k
rmf ib_mf 0 20k

* differential drive at vcm
ecmp inp0 0 vcm 0 1
ecmn inn0 0 vcm 0 1
vinp inp inp0 dc 0 ac 0.5
vinn inn inn0 dc 0 ac 0.5 180

* four slicer inputs of 15 fF a side; the route is inside the block
vmeas vdd vdd_buf dc 0
xbuf inp inn outp outn vcm vcms ib_buf vdd_buf 0 ctle_buf
cslp outp 0 60f
csln outn 0 60f

.control
echo "ctle_buf: operating point"
op
let cm_error_mv = ((v(outp)+v(outn))/2 - v(vcms))*1000
let power_uw = i(vmeas)*v(vdd)*1e6
let i_stage_ua = i(vmeas)*1e6
let shift_n_mv = (v(xbuf.inp_n) - v(inp))*1000
let shift_p_mv = (v(inp) - v(xbuf.inp_p))*1000
let von_n = v(xbuf.von_n)
let von_p = v(xbuf.von_p)
let src_n_mv = v(xbuf.srcn)*1000
let src_p_mv = (v(vdd_buf) - v(xbuf.srcp))*1000
print v(vcm) v(vcms) cm_error_mv power_uw i_stage_ua
let in_dc_na = i(vinp)*1e9
print shift_n_mv shift_p_mv von_n von_p src_n_mv src_p_mv in_dc_na

echo "ctle_buf: ac sweep"
ac dec 50 100k 20g
let gain = db(v(outp)-v(outn))
let cin = abs(imag(i(vinp)))/(pi*frequency)
meas ac gain_dc_db find gain at=100k
meas ac gain_1g_db find gain at=1g
meas ac gain_max_db max gain
meas ac cin_ff find cin at=1g
let peak_db = gain_max_db - gain_dc_db
let minus3 = gain_dc_db - 3
meas ac bw_3db when gain=minus3 fall=last
let bw_ghz = bw_3db/1e9
let cin_ff = cin_ff*1e15
print peak_db bw_ghz cin_ff
.endc
.end
