* ctle stage compression at the top code
.include ../../blocks/rx_term.sp
.include ../../blocks/bias_gen.sp
.include ../../blocks/ctle_hf.sp
.include ../../blocks/ctle_mf.sp
.include ../../blocks/ctle_buf.sp
.include ../../blocks/slicer.sp
vdd vdd 0 {vdd}

* boost at the top code, cal off, slicer clocks and trims
ven en 0 {vdd}
vcal cal 0 0
vckh ckh 0 {vdd}
vckl ckl 0 0
vtz tz 0 0

* bias and vcm from the lane's own blocks
ibias 0 ibias 50u
rbias ibias 0 1meg
cbias ibias 0 1p
xbias ibias ib_hf ib_mf ib_buf vdd 0 bias_gen

* ctle_hf driven across the termination, which centres it on vcm, loaded by ctle_mf
vda ap an dc 0
xterm ap an vcm vdd 0 rx_term
xhf ap an hfp hfn en en en en en en en en en en en en en en en cal vcm ib_hf vdd 0 ctle_hf
xmfa hfp hfn mfap mfan vcm ib_mf vdd 0 ctle_mf

* ctle_mf driven on its own, centred on vcm by two resistors that carry no net current, loaded by ctle_buf
vdb bp bn dc 0
rbp bp vcm 1k
rbn bn vcm 1k
ibias2 0 ibias2 50u
rbias2 ibias2 0 1meg
cbias2 ibias2 0 1p
xbias2 ibias2 ib_hf2 ib_mf2 ib_buf2 vdd 0 bias_gen
rhf2 ib_hf2 0 20k
xmfb bp bn mfp mfn vcm ib_mf2 vdd 0 ctle_mf
xbufb mfp mfn bufbp bufbn vcm vcms2 ib_buf2 vdd 0 ctle_buf

* ctle_buf driven on its own, loaded by the four slicers, two of them in evaluation
vdc cp cn dc 0
rcp cp vcm 1k
rcn cn vcm 1k
ibias3 0 ibias3 50u
rbias3 ibias3 0 1meg
cbias3 ibias3 0 1p
xbias3 ibias3 ib_hf3 ib_mf3 ib_buf3 vdd 0 bias_gen
rhf3 ib_hf3 0 20k
rmf3 ib_mf3 0 20k
xbufc cp cn outp outn vcm vcms ib_buf3 vdd 0 ctle_buf
xs0 outp outn ckh tz tz tz tz tz tz tz q0 qb0 vcms vdd 0 slicer
xs1 outp outn ckl tz tz tz tz tz tz tz q1 qb1 vcms vdd 0 slicer
xs2 outp outn ckh tz tz tz tz tz tz tz q2 qb2 vcms vdd 0 slicer
xs3 outp outn ckl tz tz tz tz tz tz tz q3 qb3 vcms vdd 0 slicer
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

.control
* sweep each stage from 5 mV to 800 mV differential at its input
* The gain comes from the first two points and the compression from the ratio to that line. The
* largest input of a stage is 400 mV peak at the pads times the DC gain of the stages before it.
set largest = 0.4

* hf
dc vda 0.005 0.8 0.005
let vin = v(ap) - v(an)
let vout = v(hfp) - v(hfn)
let gain = (vout[1] - vout[0]) / (vin[1] - vin[0])
let base = vout[0] - gain * vin[0]
let ratio = (vout - base) / (gain * vin)
meas dc ratio_top find ratio when vin=$largest
let comp_db = -20 * log10(ratio_top)
let top_mvppd = 2000 * $largest
echo "hf_gain_dc = $&gain"
echo "hf_largest_mvppd = $&top_mvppd"
echo "hf_comp_db = $&comp_db"
let rmin = vecmin(ratio)
if rmin lt 0.891251
  meas dc in1db find vin when ratio=0.891251 fall=1
  let in1db_mvppd = 2000 * in1db
  echo "hf_in1db_mvppd = $&in1db_mvppd"
else
  let reach = 2000 * vecmax(vin)
  echo "hf: no 1 dB compression up to $&reach mVppd"
end
let next = $largest * gain
set largest = "$&next"

* mf
dc vdb 0.005 0.8 0.005
let vin = v(bp) - v(bn)
let vout = v(mfp) - v(mfn)
let gain = (vout[1] - vout[0]) / (vin[1] - vin[0])
let base = vout[0] - gain * vin[0]
let ratio = (vout - base) / (gain * vin)
meas dc ratio_top find ratio when vin=$largest
let comp_db = -20 * log10(ratio_top)
let top_mvppd = 2000 * $largest
echo "mf_gain_dc = $&gain"
echo "mf_largest_mvppd = $&top_mvppd"
echo "mf_comp_db = $&comp_db"
let rmin = vecmin(ratio)
if rmin lt 0.891251
  meas dc in1db find vin when ratio=0.891251 fall=1
  let in1db_mvppd = 2000 * in1db
  echo "mf_in1db_mvppd = $&in1db_mvppd"
else
  let reach = 2000 * vecmax(vin)
  echo "mf: no 1 dB compression up to $&reach mVppd"
end
let next = $largest * gain
set largest = "$&next"

* buf
dc vdc 0.005 0.8 0.005
let vin = v(cp) - v(cn)
let vout = v(outp) - v(outn)
let gain = (vout[1] - vout[0]) / (vin[1] - vin[0])
let base = vout[0] - gain * vin[0]
let ratio = (vout - base) / (gain * vin)
meas dc ratio_top find ratio when vin=$largest
let comp_db = -20 * log10(ratio_top)
let top_mvppd = 2000 * $largest
echo "buf_gain_dc = $&gain"
echo "buf_largest_mvppd = $&top_mvppd"
echo "buf_comp_db = $&comp_db"
let rmin = vecmin(ratio)
if rmin lt 0.891251
  meas dc in1db find vin when ratio=0.891251 fall=1
  let in1db_mvppd = 2000 * in1db
  echo "buf_in1db_mvppd = $&in1db_mvppd"
else
  let reach = 2000 * vecmax(vin)
  echo "buf: no 1 dB compression up to $&reach mVppd"
end
let next = $largest * gain
set largest = "$&next"
.endc
.end
