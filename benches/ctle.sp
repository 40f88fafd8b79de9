* ctle whole equaliser over the 16 boost codes
.include ../blocks/levels/ctle.sp

* supply and bias
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
iibias 0 ibias dc 50u
rbias ibias 0 1meg
cbias ibias 0 1p
xbias ibias ib_hf ib_mf ib_buf vdd 0 bias_gen

* termination makes vcm
xterm inp inn vcm vddt 0 rx_term

* 50 ohm differential source about vcm
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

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

xctle inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm vcms ib_hf ib_mf ib_buf vdd 0 ctle

* four slicer inputs and the route to them
cslp outp 0 60f
csln outn 0 60f
cwp outp 0 60f
cwn outn 0 60f

* slicer trim bias, 10 uA into about 0.6 V

.control
echo "ctle: operating point"
op
let vsup = v(vdd)
let vcm_v = v(vcm)
let ictle_ma = -i(vdd) * 1000
let cm_hf_mv = 1000 * ((v(xctle.hf_p) + v(xctle.hf_n)) / 2 - v(vcm))
let cm_mf_mv = 1000 * ((v(xctle.mf_p) + v(xctle.mf_n)) / 2 - v(vcm))
let vcms_v = v(vcms)
let cm_out_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcms))
echo "vcm $&vcm_v V, vcms $&vcms_v V, supply current $&ictle_ma mA"
echo "output cm against vcm: hf $&cm_hf_mv mV, mf $&cm_mf_mv mV; against vcms: out $&cm_out_mv mV"
set supply = "$&vsup"

echo "ctle: ac sweep per code"
set code = 0
foreach bit -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if $bit >= 0
    alter ven$bit dc = $supply
  end
  ac dec 10 1meg 1g
  let hdb = db(v(outp, outn) / v(inp, inn))
  let last = length(hdb) - 1
  let gdc = hdb[0]
  let g1g = hdb[last]
  let peak = g1g - gdc
  set pk = "$&peak"
  set g1 = "$&g1g"
  set g0 = "$&gdc"
  echo "code $code: peak $pk dB, 1 GHz $g1 dB, DC $g0 dB"
  if $bit < 0
    set pklow = $pk
    set pkhigh = $pk
    set dchigh = $g0
    set g1min = $g1
    set mono = 1
    set rising = 1
  else
    if $rising > 0
      if $pk > $pkhigh
        set pkhigh = $pk
        set dchigh = $g0
        let next = $mono + 1
        set mono = "$&next"
      else
        set rising = 0
      end
    end
    if $g1 < $g1min
      set g1min = $g1
    end
  end
  let next = $code + 1
  set code = "$&next"
end

* dc_gain_high_db is taken at the top code of the monotonic run, the code of peak_high_db
echo "peak_low_db = $pklow"
echo "peak_high_db = $pkhigh"
echo "mono_codes = $mono"
echo "gain1g_min_db = $g1min"
echo "dc_gain_high_db = $dchigh"
.endc
.end
