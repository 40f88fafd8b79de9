* ctle_hf peaking at the lowest and the top boost code
.include ../blocks/rx_term.sp
.include ../blocks/bias_gen.sp
.include ../blocks/ctle_hf.sp
.include ../blocks/ctle_mf.sp
.include ../blocks/ctle_buf.sp

* supply and bias
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
vddl vddl 0 {vdd}
iibias 0 ibias dc 50u
rbias ibias 0 1meg
cbias ibias 0 1p
xbias ibias ib_hf ib_mf ib_buf vddl 0 bias_gen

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

xdut inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm ib_hf vdd 0 ctle_hf

* load as in the lane: ctle_mf, then the buffer into four slicers and their route
xmf outp outn mfp mfn vcm ib_mf vddl 0 ctle_mf
xbuf mfp mfn bufp bufn vcm vcms ib_buf vddl 0 ctle_buf
cbufp bufp 0 120f
cbufn bufn 0 120f
* slicer trim bias, 10 uA into about 0.6 V

.control
echo "ctle_hf_peak: operating point at code 0"
op
let ihf_ma = -i(vdd) * 1000
let cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "ctle_hf_peak: supply current $&ihf_ma mA, output cm $&cm_mv mV from vcm"
set supply = "$&v(vdd)"

echo "ctle_hf_peak: ac at code 0"
ac dec 20 100k 2g
let hdb = db(v(outp, outn) / v(inp, inn))
meas ac gdc0 find hdb at=1meg
meas ac g1g0 find hdb at=1g
set gdc0 = "$&gdc0"
set g1g0 = "$&g1g0"

* raise every enable for the top code
echo "ctle_hf_peak: ac at code 15"
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter ven$bit dc = $supply
end
ac dec 20 100k 2g
let hdb = db(v(outp, outn) / v(inp, inn))
meas ac gdc15 find hdb at=1meg
meas ac g1g15 find hdb at=1g

let peak0 = $g1g0 - $gdc0
let peak15 = g1g15 - gdc15
echo "gain_dc_code0_db = $gdc0"
echo "gain_1g_code0_db = $g1g0"
echo "gain_dc_code15_db = $&gdc15"
echo "gain_1g_code15_db = $&g1g15"
echo "peak_code0_db = $&peak0"
echo "peak_top_db = $&peak15"
.endc
.end
