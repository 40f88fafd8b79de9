* deser flop setup, hold and clk-to-q
.include ../../blocks/deser.sp

.param p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0
vdd vdd 0 {vdd}

* clock phases through the same two-stage buffers as the block, 20 fF of route each
vck ck 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
vckb ckb 0 pulse({vdd} 0 0.975n 50p 50p 450p 1n)
xbck1n ck_n ck 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbck1p ck_n ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbck2n ckp ck_n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbck2p ckp ck_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xbckb1n ckb_n ckb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbckb1p ckb_n ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckb2n ckn ckb_n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckb2p ckn ckb_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
cckp ckp 0 20f
cckn ckn 0 20f

* the 1 ns edge loads the old value, the 2 ns edge is the one under test
* dff, setup, d rises
vs0 s0 0 pwl(0 {vdd} 1.98n {vdd} 2.02n 0) td={-p0}
xdrv0n d0 s0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv0p d0 s0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xf0 d0 ckp ckn q0 vdd 0 deser_dff
cq0 q0 0 10f

* dff, setup, d falls
vs1 s1 0 pwl(0 0 1.98n 0 2.02n {vdd}) td={-p1}
xdrv1n d1 s1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv1p d1 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xf1 d1 ckp ckn q1 vdd 0 deser_dff
cq1 q1 0 10f

* dff, hold, d rises
vs2 s2 0 pwl(0 {vdd} 1.28n {vdd} 1.32n 0 {1.98n+p2} 0 {2.02n+p2} {vdd})
xdrv2n d2 s2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv2p d2 s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xf2 d2 ckp ckn q2 vdd 0 deser_dff
cq2 q2 0 10f

* dff, hold, d falls
vs3 s3 0 pwl(0 0 1.28n 0 1.32n {vdd} {1.98n+p3} {vdd} {2.02n+p3} 0)
xdrv3n d3 s3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv3p d3 s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xf3 d3 ckp ckn q3 vdd 0 deser_dff
cq3 q3 0 10f

* dffr, setup, d rises
vs4 s4 0 pwl(0 {vdd} 1.98n {vdd} 2.02n 0) td={-p4}
xdrv4n d4 s4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv4p d4 s4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xf4 d4 ckp ckn 0 vdd q4 vdd 0 deser_dffr
cq4 q4 0 10f

* dffr, setup, d falls
vs5 s5 0 pwl(0 0 1.98n 0 2.02n {vdd}) td={-p5}
xdrv5n d5 s5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv5p d5 s5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xf5 d5 ckp ckn 0 vdd q5 vdd 0 deser_dffr
cq5 q5 0 10f

* dffr, hold, d rises
vs6 s6 0 pwl(0 {vdd} 1.28n {vdd} 1.32n 0 {1.98n+p6} 0 {2.02n+p6} {vdd})
xdrv6n d6 s6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv6p d6 s6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xf6 d6 ckp ckn 0 vdd q6 vdd 0 deser_dffr
cq6 q6 0 10f

* dffr, hold, d falls
vs7 s7 0 pwl(0 0 1.28n 0 1.32n {vdd} {1.98n+p7} {vdd} {2.02n+p7} 0)
xdrv7n d7 s7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv7p d7 s7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xf7 d7 ckp ckn 0 vdd q7 vdd 0 deser_dffr
cq7 q7 0 10f

.control
setplot new
compose expect values 1 0 1 0 1 0 1 0
compose is_setup values 1 1 0 0 1 1 0 0
let pass_end = is_setup*400p + (1 - is_setup)*300p
let fail_end = -is_setup*150p - (1 - is_setup)*250p
let good = vector(8)*0
let tcq = vector(8)*0
let pin = vector(8)*0
let tcq_nom = vector(8)*0
let pin_pass = vector(8)*0
let ends_ok = 1
let run = 0
repeat 9
  if run = 0
    let value = pass_end
  else
    if run = 1
      let value = fail_end
    else
      let value = 0.5*(pass_end + fail_end)
    end
  end
    let p = value[0]
    alterparam p0=$&p
    let p = value[1]
    alterparam p1=$&p
    let p = value[2]
    alterparam p2=$&p
    let p = value[3]
    alterparam p3=$&p
    let p = value[4]
    alterparam p4=$&p
    let p = value[5]
    alterparam p5=$&p
    let p = value[6]
    alterparam p6=$&p
    let p = value[7]
    alterparam p7=$&p
  reset
  tran 1p 3n
  linearize
  let vth = 0.5*v(vdd)[0]
  let after = time gt 1.95n
  let t_ck = vecmin(time + 1 - ((v(ckp) gt vth) & after))
  let good = vector(8)*0
  let tcq = vector(8)*0
  let pin = vector(8)*0
  let i = 0
  foreach nm 0 1 2 3 4 5 6 7
    let q = v(q$nm)
    let d = v(d$nm)
    let want = unknown1.expect[i]
    let final = q[length(q)-1] gt vth
    let qhit = ((q gt vth) eq want) & after
    let t_q = vecmin(time + 1 - qhit)
    let tcq[i] = t_q - t_ck
    let dnew = (d gt vth) eq want
    if unknown1.is_setup[i] = 1
      let t_d = vecmin(time + 1 - (dnew & (time gt 1.2n)))
      let pin[i] = t_ck - t_d
    else
      let t_d = vecmin(time + 1 - ((1 - dnew) & (time gt 1.5n)))
      let pin[i] = t_d - t_ck
    end
    let good[i] = (final eq want)
    let i = i + 1
  end
  let unknown1.good = good
  let unknown1.tcq = tcq
  let unknown1.pin = pin
  setplot unknown1
  if run = 0
    let tcq_nom = tcq
    let ends_ok = ends_ok & (vecmin(good) = 1)
    let pin_pass = pin
  else
    let good = good & (tcq le 1.1*tcq_nom)
    if run = 1
      let ends_ok = ends_ok & (vecmax(good) = 0)
    else
      let pass_end = good*value + (1 - good)*pass_end
      let fail_end = (1 - good)*value + good*fail_end
      let pin_pass = good*pin + (1 - good)*pin_pass
    end
  end
  let run = run + 1
  echo "deser_flop: run $&run of 9"
end

* setup and hold at the pins, with clk-to-q pushed out by at most 10 %
echo "ends_ok = $&ends_ok"
let resolution_ps = (pass_end[0] - fail_end[0])*1e12
echo "resolution_ps = $&resolution_ps"
let i = 0
foreach name dff_setup_rise dff_setup_fall dff_hold_rise dff_hold_fall dffr_setup_rise dffr_setup_fall dffr_hold_rise dffr_hold_fall
  let req = pin_pass[i]*1e12
  let t = tcq_nom[i]*1e12
  echo "{$name}_ps = $&req"
  echo "{$name}_tcq_ps = $&t"
  let i = i + 1
end
.endc
.end
