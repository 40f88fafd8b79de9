* ctle_hf common-mode settling after code changes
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

* termination makes vcm, input quiet
xterm inp inn vcm vddl 0 rx_term

* code 0 to 15 at 20 ns, 15 to 7 at 120 ns, 7 to 8 at 220 ns
vcal cal 0 dc 0
ven0 en0 0 pwl(0 0 20n 0 20.05n {vdd})
ven1 en1 0 pwl(0 0 20n 0 20.05n {vdd})
ven2 en2 0 pwl(0 0 20n 0 20.05n {vdd})
ven3 en3 0 pwl(0 0 20n 0 20.05n {vdd})
ven4 en4 0 pwl(0 0 20n 0 20.05n {vdd})
ven5 en5 0 pwl(0 0 20n 0 20.05n {vdd})
ven6 en6 0 pwl(0 0 20n 0 20.05n {vdd})
ven7 en7 0 pwl(0 0 20n 0 20.05n {vdd} 120n {vdd} 120.05n 0 220n 0 220.05n {vdd})
ven8 en8 0 pwl(0 0 20n 0 20.05n {vdd} 120n {vdd} 120.05n 0)
ven9 en9 0 pwl(0 0 20n 0 20.05n {vdd} 120n {vdd} 120.05n 0)
ven10 en10 0 pwl(0 0 20n 0 20.05n {vdd} 120n {vdd} 120.05n 0)
ven11 en11 0 pwl(0 0 20n 0 20.05n {vdd} 120n {vdd} 120.05n 0)
ven12 en12 0 pwl(0 0 20n 0 20.05n {vdd} 120n {vdd} 120.05n 0)
ven13 en13 0 pwl(0 0 20n 0 20.05n {vdd} 120n {vdd} 120.05n 0)
ven14 en14 0 pwl(0 0 20n 0 20.05n {vdd} 120n {vdd} 120.05n 0)

xdut inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm ibn vdd 0 ctle_hf

* load: the mid-band stage and the buffer into the slicers
xmf outp outn mfp mfn vcm ibmf vddl 0 ctle_mf
xbuf mfp mfn bufp bufn vcm vcms ibbuf vddl 0 ctle_buf
cbufp bufp 0 120f
cbufn bufn 0 120f

.control
echo "settle: transient over three code changes"
tran 20p 320n
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
let vod = v(outp) - v(outn)
set edges = ( 20 120 220 )
foreach edge $edges
  let t0 = $edge * 1n
  let t1 = t0 + 95n
  meas tran cm_end find cm at=$&t1
  let dev = abs(cm - cm_end)
  meas tran dev_max max dev from=$&t0 to=$&t1
  meas tran vod_max max vod from=$&t0 to=$&t1
  meas tran vod_min min vod from=$&t0 to=$&t1
  if dev_max > 0.002
    meas tran t_in when dev=0.002 fall=last from=$&t0 to=$&t1
    let t_settle = (t_in - t0) * 1e9
  else
    let t_settle = 0
  end
  let dev_mv = dev_max * 1000
  let end_mv = cm_end * 1000
  let vod_mv = max(abs(vod_max), abs(vod_min)) * 1000
  echo "edge at $edge ns: cm step peak $&dev_mv mV, settled to 2 mV after $&t_settle ns, final cm error $&end_mv mV, differential glitch $&vod_mv mV"
end
.endc
.end
