* ctle_hf ac response over the 16 codes
.include ../../blocks/rx_term.sp
.include ../../blocks/ctle_hf.sp
.include ../../blocks/ctle_mf.sp
.include ../../blocks/ctle_buf.sp

* supplies and bias
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
iibn vdd ibn 20u
iibmf vddl ibmf 20u
iibbuf vddl ibbuf 20u

* termination makes vcm
xterm inp inn vcm vddt 0 rx_term

* 50 ohm differential source about vcm
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

* input current probes
vpp inp ip dc 0
vpn inn in dc 0

* controls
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

xdut ip in outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm ibn vdd 0 ctle_hf

* load: the mid-band stage and the buffer into the slicers
vddl vddl 0 {vdd}
xmf outp outn mfp mfn vcm ibmf vddl 0 ctle_mf
xbuf mfp mfn bufp bufn vcm vcms ibbuf vddl 0 ctle_buf
cbufp bufp 0 120f
cbufn bufn 0 120f

.control
echo "ctle_hf: operating point at code 0"
op
let vsup = v(vdd)
let vcmv = v(vcm)
let cmerr = (v(outp) + v(outn)) / 2 - v(vcm)
let ihf = -i(vdd)
let iterm = -i(vddt)
echo "supply $&vsup V"
print vcmv cmerr ihf iterm
let i_stage_ua = ihf * 1e6
let von_n_v = v(xdut.von_n)
let von_p_v = v(xdut.von_p)
let shift_mv = 1000 * (v(xdut.rep_g) - v(vcm))
echo "i_stage_ua = $&i_stage_ua"
echo "von_n_v = $&von_n_v"
echo "von_p_v = $&von_p_v"
echo "shift_mv = $&shift_mv"
set supply = "$&vsup"

* codes 0 to 15, raising one enable at a time
echo "ctle_hf: ac sweep per code"
set code = 0
foreach bit -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if $bit >= 0
    alter ven$bit dc = $supply
  end
  op
  let cmerr = (v(outp) + v(outn)) / 2 - v(vcm)
  let ihf = -i(vdd)
  set cm = "$&cmerr"
  set idd = "$&ihf"
  ac dec 20 1meg 10g
  let h = v(outp, outn) / v(ip, in)
  let hdb = db(h)
  meas ac gdc find hdb at=1meg
  meas ac g1g find hdb at=1g
  meas ac g3g find hdb at=3g
  let cin = imag(i(vpp) / v(ip)) / (2 * pi * frequency)
  meas ac cin1g find cin at=1g
  let peak = g1g - gdc
  echo "code $code peak_db $&peak gain1g_db $&g1g gdc_db $&gdc g3g $&g3g cin_1g $&cin1g cm_err $cm idd $idd"
  let next = $code + 1
  set code = "$&next"
end

* cal at code 15: gates on vcm, input cut off
echo "ctle_hf: cal isolation"
alter vcal dc = $supply
ac dec 20 1meg 10g
let hdb = db(v(outp, outn) / v(ip, in))
meas ac cal_1m find hdb at=1meg
meas ac cal_1g find hdb at=1g
echo "cal: gain $&cal_1m dB at 1 MHz, $&cal_1g dB at 1 GHz"
.endc
.end
