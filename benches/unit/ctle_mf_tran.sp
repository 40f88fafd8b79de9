* ctle_mf and ctle_buf with 400 mVppd sines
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
xbias ibias ib_hf ib_mf ib_buf vdd 0 bias_gen
* sink for the four trim outputs
rhf ib_hf 0 20k

* 200 mV peak a side, opposite phases, about vcm
ecmp inp0 0 vcm 0 1
ecmn inn0 0 vcm 0 1
vsigp inp inp0 dc 0 ac 0.5 sin(0 0.1 1g)
vsign inn inn0 dc 0 ac 0.5 180 sin(0 -0.1 1g)

* two stages into four slicer inputs a side
xmf inp inn mfp mfn vcm ib_mf vdd 0 ctle_mf
xbuf mfp mfn outp outn vcm vcms ib_buf vdd 0 ctle_buf
cslp outp 0 60f
csln outn 0 60f

.control
echo "large signal: small-signal reference"
ac dec 10 10meg 1g
let hmf = mag(v(mfp)-v(mfn))
let hout = mag(v(outp)-v(outn))
meas ac hmf_10m find hmf at=10meg
meas ac hmf_1g find hmf at=1g
meas ac hout_10m find hout at=10meg
meas ac hout_1g find hout at=1g

echo "large signal: 1 GHz"
tran 2p 30n 20n
let vmf = v(mfp)-v(mfn)
let vout = v(outp)-v(outn)
let cmout = (v(outp)+v(outn))/2 - v(vcms)
meas tran mf_pp_1g pp vmf from=20n to=30n
meas tran out_pp_1g pp vout from=20n to=30n
meas tran cm_shift_1g avg cmout from=20n to=30n
let mf_comp_1g_db = db(mf_pp_1g/(0.4*ac1.hmf_1g))
let out_comp_1g_db = db(out_pp_1g/(0.4*ac1.hout_1g))
let out_pp_1g_mv = out_pp_1g*1000
let cm_shift_1g_mv = cm_shift_1g*1000
print out_pp_1g_mv mf_comp_1g_db out_comp_1g_db cm_shift_1g_mv

echo "large signal: 10 MHz"
alter @vsigp[sin] = [ 0 0.1 10meg ]
alter @vsign[sin] = [ 0 -0.1 10meg ]
tran 20p 300n 200n
let vmf = v(mfp)-v(mfn)
let vout = v(outp)-v(outn)
let cmout = (v(outp)+v(outn))/2 - v(vcms)
meas tran mf_pp_10m pp vmf from=200n to=300n
meas tran out_pp_10m pp vout from=200n to=300n
meas tran cm_shift_10m avg cmout from=200n to=300n
let mf_comp_10m_db = db(mf_pp_10m/(0.4*ac1.hmf_10m))
let out_comp_10m_db = db(out_pp_10m/(0.4*ac1.hout_10m))
let out_pp_10m_mv = out_pp_10m*1000
let cm_shift_10m_mv = cm_shift_10m*1000
print out_pp_10m_mv mf_comp_10m_db out_comp_10m_db cm_shift_10m_mv
.endc
.end
