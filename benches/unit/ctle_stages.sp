* ctle stage currents, 1 GHz gain per code and buffer bandwidth
.include ../../blocks/rx_term.sp
.include ../../blocks/bias_gen.sp
.include ../../blocks/ctle_hf.sp
.include ../../blocks/ctle_mf.sp
.include ../../blocks/ctle_buf.sp
.include ../../blocks/slicer.sp

* power each stage from its own supply
vddhf vddhf 0 {vdd}
vddmf vddmf 0 {vdd}
vddbuf vddbuf 0 {vdd}
vddt vddt 0 {vdd}
vddsl vddsl 0 {vdd}

* feed bias_gen with the bench current
iibias 0 ibias dc 50u
rbias ibias 0 1meg
cbias ibias 0 1p
xbias ibias ib_hf ib_mf ib_buf vddt 0 bias_gen

* take vcm from the termination
xterm inp inn vcm vddt 0 rx_term

* drive 50 ohm differential about vcm
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

* hold the controls at code 0
vcal cal 0 dc 0
ven0 en0 0 dc 0
ven1 en1 0 dc 0
ven2 en2 0 dc 0
ven3 en3 0 dc 0
ven4 en4 0 dc 0
ven5 en5 0 dc 0
ven6 en6 0 dc 0
ven7 en7 0 dc 0
ven8 en8 0 dc 0
ven9 en9 0 dc 0
ven10 en10 0 dc 0
ven11 en11 0 dc 0
ven12 en12 0 dc 0
ven13 en13 0 dc 0
ven14 en14 0 dc 0

* join the stages as blocks/levels/ctle.sp does
xhf inp inn hf_p hf_n en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm ib_hf vddhf 0 ctle_hf
xmf hf_p hf_n mf_p mf_n vcm ib_mf vddmf 0 ctle_mf
xbuf mf_p mf_n outp outn vcm vcms ib_buf vddbuf 0 ctle_buf

* load with four slicers, two in evaluation and two in reset, as ckd and ckdb leave them
vckh ckh 0 {vdd}
vckl ckl 0 0
vtrim trim 0 0
xsl0 outp outn ckh trim trim trim trim trim trim trim q0 qb0 vcms vddsl 0 slicer
xsl1 outp outn ckl trim trim trim trim trim trim trim q1 qb1 vcms vddsl 0 slicer
xsl2 outp outn ckh trim trim trim trim trim trim trim q2 qb2 vcms vddsl 0 slicer
xsl3 outp outn ckl trim trim trim trim trim trim trim q3 qb3 vcms vddsl 0 slicer
cq0 q0 0 5f
cqb0 qb0 0 5f
cq1 q1 0 5f
cqb1 qb1 0 5f
cq2 q2 0 5f
cqb2 qb2 0 5f
cq3 q3 0 5f
cqb3 qb3 0 5f

* wire: the rest of the 120 fF a side, ctle_buf holds 60 fF of its route inside
Cw_outp outp 0 60f
Cw_outn outn 0 60f

.control
echo "ctle_stages: operating point at code 0"
op
let vsup = v(vddhf)
let vcm_v = v(vcm)
let i_hf_ua = -i(vddhf) * 1e6
let i_mf_ua = -i(vddmf) * 1e6
let i_buf_ua = -i(vddbuf) * 1e6
let i_ctle_ua = i_hf_ua + i_mf_ua + i_buf_ua
let cm_hf_mv = 1000 * ((v(hf_p) + v(hf_n)) / 2 - v(vcm))
let cm_mf_mv = 1000 * ((v(mf_p) + v(mf_n)) / 2 - v(vcm))
let vcms_v = v(vcms)
* ctle_buf holds its outputs on vcms, the slicers' common mode
let cm_out_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcms))
echo "vcm_v = $&vcm_v"
echo "vcms_v = $&vcms_v"
echo "i_hf_ua = $&i_hf_ua"
echo "i_mf_ua = $&i_mf_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "i_ctle_ua = $&i_ctle_ua"
echo "cm_hf_mv = $&cm_hf_mv"
echo "cm_mf_mv = $&cm_mf_mv"
echo "cm_out_mv = $&cm_out_mv"
set supply = "$&vsup"

echo "ctle_stages: ac sweep per code"

* step the code, and take ctle_buf's -3 dB from its own inputs, which ctle_mf drives
set code = 0
foreach bit -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if $bit >= 0
    alter ven$bit dc = $supply
  end
  ac dec 20 1meg 20g
  let hdb = db(v(outp, outn) / v(inp, inn))
  let bufdb = db(v(outp, outn) / v(mf_p, mf_n))
  meas ac gdc find hdb at=1meg
  meas ac g1g find hdb at=1g
  meas ac bufdc find bufdb at=1meg
  let bufcut = bufdc - 3
  meas ac bufbw when bufdb=bufcut fall=last
  let peak = g1g - gdc
  let bw_ghz = bufbw / 1e9
  set g1 = "$&g1g"
  set pk = "$&peak"
  set bw = "$&bw_ghz"
  echo "g1g_code$code = $g1"
  echo "code $code: peak $pk dB, 1 GHz $g1 dB, DC $&gdc dB, ctle_buf -3 dB at $bw GHz"
  if $bit < 0
    echo "peak_code0_db = $pk"
    set g1min = $g1
    set bwmin = $bw
  end
  if $bit = 14
    echo "peak_code15_db = $pk"
  end
  if $g1 < $g1min
    set g1min = $g1
  end
  if $bw < $bwmin
    set bwmin = $bw
  end
  let next = $code + 1
  set code = "$&next"
end

echo "g1g_min_db = $g1min"
echo "buf_bw_ghz = $bwmin"

echo "ctle_stages: operating point at code 15"
op
let i_hf_code15_ua = -i(vddhf) * 1e6
echo "i_hf_code15_ua = $&i_hf_code15_ua"
.endc
.end
