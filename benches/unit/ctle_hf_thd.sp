* ctle_hf large-signal check at code 15
.include ../../blocks/rx_term.sp
.include ../../blocks/ctle_hf.sp
.include ../../blocks/ctle_mf.sp
.include ../../blocks/ctle_buf.sp

.param amp=0.2 freq=1meg

* supplies and bias
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iibn vdd ibn 20u
iibmf vddl ibmf 20u
iibbuf vddl ibbuf 20u

* termination makes vcm
xterm inp inn vcm vddl 0 rx_term

* 800 mVppd differential at the pins, about vcm
vsp inp vcm dc 0 ac 0.5 sin(0 {amp} {freq})
vsn inn vcm dc 0 ac -0.5 sin(0 {-amp} {freq})

* code 15
vcal cal 0 dc 0
ven0 en0 0 dc {vdd}
ven1 en1 0 dc {vdd}
ven2 en2 0 dc {vdd}
ven3 en3 0 dc {vdd}
ven4 en4 0 dc {vdd}
ven5 en5 0 dc {vdd}
ven6 en6 0 dc {vdd}
ven7 en7 0 dc {vdd}
ven8 en8 0 dc {vdd}
ven9 en9 0 dc {vdd}
ven10 en10 0 dc {vdd}
ven11 en11 0 dc {vdd}
ven12 en12 0 dc {vdd}
ven13 en13 0 dc {vdd}
ven14 en14 0 dc {vdd}

xdut inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm ibn vdd 0 ctle_hf

* load: the mid-band stage and the buffer into the slicers
xmf outp outn mfp mfn vcm ibmf vddl 0 ctle_mf
xbuf mfp mfn bufp bufn vcm vcms ibbuf vddl 0 ctle_buf
cbufp bufp 0 120f
cbufn bufn 0 120f

.control
* small-signal gain at both frequencies for the compression figure
ac lin 1 1meg 1meg
let g_1m = abs(v(outp, outn) / v(inp, inn))
set gain_1m = "$&g_1m"
ac lin 1 1g 1g
let g_1g = abs(v(outp, outn) / v(inp, inn))
set gain_1g = "$&g_1g"

* 1 MHz, two periods, the last one measured
echo "thd: 1 MHz sine"
tran 1n 2u
let vod = v(outp) - v(outn)
meas tran vmax max vod from=1u to=2u
meas tran vmin min vod from=1u to=2u
let vpp_mv = (vmax - vmin) * 1000
let comp_db = db((vmax - vmin) / (0.8 * $gain_1m))
fourier 1meg vod
echo "1 MHz: output $&vpp_mv mVppd, compression $&comp_db dB against the small-signal gain"

* 1 GHz, twenty periods, the last ten measured
echo "thd: 1 GHz sine"
alterparam freq=1g
reset
tran 2p 20n
let vod = v(outp) - v(outn)
meas tran vmax max vod from=10n to=20n
meas tran vmin min vod from=10n to=20n
let vpp_mv = (vmax - vmin) * 1000
let comp_db = db((vmax - vmin) / (0.8 * $gain_1g))
fourier 1g vod
echo "1 GHz: output $&vpp_mv mVppd, compression $&comp_db dB against the small-signal gain"
.endc
.end
