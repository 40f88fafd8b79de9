* ctle_hf dc path cal switch and gate bias in cal
.include ../../blocks/rx_term.sp
.include ../../blocks/ctle_hf.sp
.include ../../blocks/ctle_mf.sp
.include ../../blocks/ctle_buf.sp

* supplies and bias
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iibn vdd ibn 20u
iibmf vddl ibmf 20u
iibbuf vddl ibbuf 20u

* termination makes vcm
xterm inp inn vcm vddl 0 rx_term

* 50 ohm differential source about vcm
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* code 0, where the dc path has all its gates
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

xdut inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm ibn vdd 0 ctle_hf

* load: the mid-band stage and the buffer into the slicers
xmf outp outn mfp mfn vcm ibmf vddl 0 ctle_mf
xbuf mfp mfn bufp bufn vcm vcms ibbuf vddl 0 ctle_buf
cbufp bufp 0 120f
cbufn bufn 0 120f

* test current into the switch's gate side, off during the other analyses
iinj 0 xdut.dp dc 0 ac 0

.control
echo "cal: normal mode operating point"
op
let vsup = v(vdd)
set supply = "$&vsup"
let shn_mv = 1000 * (v(xdut.dpn) - v(vcm))
let shp_mv = 1000 * (v(vcm) - v(xdut.dpp))
set shn_normal = "$&shn_mv"
set shp_normal = "$&shp_mv"

* switch resistance from a test current at 1 kHz
echo "cal: switch on-resistance"
alter vsp ac = 0
alter vsn ac = 0
alter iinj ac = 1
ac lin 1 1k 1k
let ron = mag(v(xdut.dp) - v(inp))
set r_on = "$&ron"

* pole of the switch against everything on its gate side
echo "cal: gate-side time constant"
alter iinj ac = 0
alter vsp ac = 0.5
alter vsn ac = 0.5
ac lin 1 100meg 100meg
let h = v(xdut.dp) / v(inp)
let tau = imag(1 / h) / (2 * pi * 100e6)
let c_gate = tau / $r_on
let tau_ps = tau * 1e12
let c_gate_ff = c_gate * 1e15
echo "ron_ohm = $r_on"
echo "c_gate_ff = $&c_gate_ff"
echo "cal_tau_ps = $&tau_ps"

* the shifted gates must keep their bias when cal ties the shifter inputs to vcm
echo "cal: cal mode operating point"
alter vcal dc = $supply
op
let shn_cal = 1000 * (v(xdut.dpn) - v(vcm))
let shp_cal = 1000 * (v(vcm) - v(xdut.dpp))
let dn_mv = shn_cal - $shn_normal
let dp_mv = shp_cal - $shp_normal
echo "shift_n_mv = $shn_normal in normal mode, $&shn_cal in cal"
echo "shift_p_mv = $shp_normal in normal mode, $&shp_cal in cal"
echo "bias_moved_n_mv = $&dn_mv"
echo "bias_moved_p_mv = $&dp_mv"

* cal isolation at 1 GHz
ac lin 1 1g 1g
let iso = db(mag(v(outp, outn) / v(inp, inn)))
echo "cal_isolation_db = $&iso"
.endc
.end
