* ctle_hf common-mode loop gain and phase margin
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

xdut inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm ibn vdd 0 ctle_hf

* load: the mid-band stage and the buffer into the slicers
xmf outp outn mfp mfn vcm ibmf vddl 0 ctle_mf
xbuf mfp mfn bufp bufn vcm vcms ibbuf vddl 0 ctle_buf
cbufp bufp 0 120f
cbufn bufn 0 120f

* common-mode test current into both outputs
iinp 0 outp dc 0 ac 1
iinn 0 outn dc 0 ac 1

* The error amplifier output is reached by its flattened name. Shorting it to a source at its own
* operating point kills the loop without moving the bias, and Blackman's relation gives the loop
* gain from the two common-mode output impedances, T = Zopen / Zclosed - 1.
vhold hold 0 dc 0.6
rhold xdut.vctl hold 1e15

.control
set codes = ( 0 15 )
foreach code $codes
  * set the code
  if $code > 0
    op
    let vsup = v(vdd)
    set supply = "$&vsup"
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      alter ven$bit dc = $supply
    end
  end
  echo "cmfb: code $code, closed loop"
  alter rhold = 1e15
  op
  let vc = v(xdut.vctl)
  let cm_err_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
  set vhold = "$&vc"
  set cmerr = "$&cm_err_mv"
  ac dec 20 10k 10g
  let zcl = (v(outp) + v(outn)) / 2
  set closed = "$curplot"

  echo "cmfb: code $code, loop held"
  alter vhold dc = $vhold
  alter rhold = 1e-3
  ac dec 20 10k 10g
  let zol = (v(outp) + v(outn)) / 2
  let t = zol / {$closed}.zcl - 1
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac t_dc_db find tdb at=10k
  meas ac f_unity when tdb=0 fall=1
  meas ac ph_unity find tph when tdb=0 fall=1
  let pm = 180 + ph_unity
  echo "code $code: cm_err_mv $cmerr, loop gain $&t_dc_db dB, crossover $&f_unity Hz, phase margin $&pm deg"
  alter rhold = 1e15
end
.endc
.end
