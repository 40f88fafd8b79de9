* deser retiming margins
.include ../../blocks/deser.sp

.param td_d0=150p td_e0=150p td_d1=150p td_e1=150p td_flop=150p sel=1 trel=100n
* clocks of the interpolators' worst code and the slicer's clock-to-q range, both at slow
* tools/deser_margins sets them for each corner from tools/pi_spread and benches/unit/slicer_tcq.sp.
.param ckdb_delay=447.93p cke_delay=249.86p ckeb_delay=448.30p clock_edge=191.67p
.param tcq_slow=367.06p tcq_fast=214.79p
.csparam tcq_slow={tcq_slow}
.csparam tcq_fast={tcq_fast}
vdd vdd 0 {vdd}

* half-rate clocks with linear edges of clock_edge from rail to rail
* ckd crosses mid-rail rising at 1 ns + n ns, ckdb ckdb_delay later, cke cke_delay after ckd and ckeb
* ckeb_delay after cke. Each complement falls as its clock rises, as the interpolator's output pair does,
* so ckd is high for ckdb_delay. The complements start high so that the first edges see consistent clock
* phases.
vckd ckd 0 pulse(0 {vdd} {1n-clock_edge/2} {clock_edge} {clock_edge} {ckdb_delay-clock_edge} 1n)
vckdb ckdb 0 pulse({vdd} 0 {1n-clock_edge/2} {clock_edge} {clock_edge} {ckdb_delay-clock_edge} 1n)
vcke cke 0 pulse(0 {vdd} {1n+cke_delay-clock_edge/2} {clock_edge} {clock_edge} {ckeb_delay-clock_edge} 1n)
vckeb ckeb 0 pulse({vdd} 0 {1n+cke_delay-clock_edge/2} {clock_edge} {clock_edge} {ckeb_delay-clock_edge} 1n)

* slicer outputs, alternating (sel=1) or PRBS9 (sel=0), each delayed by its own td after its clock
va_d0 alt_d0 0 pwl(0.000n 0 0.980n 0 1.020n {vdd} 1.980n {vdd} 2.020n 0 2.980n 0 3.020n {vdd} 3.980n
+ {vdd} 4.020n 0 4.980n 0 5.020n {vdd} 5.980n {vdd} 6.020n 0 6.980n 0 7.020n {vdd} 7.980n {vdd}
+ 8.020n 0 8.980n 0 9.020n {vdd} 9.980n {vdd} 10.020n 0 10.980n 0 11.020n {vdd} 11.980n {vdd}
+ 12.020n 0 12.980n 0 13.020n {vdd} 13.980n {vdd} 14.020n 0 14.980n 0 15.020n {vdd} 15.980n {vdd}
+ 16.020n 0 16.980n 0 17.020n {vdd} 17.980n {vdd} 18.020n 0 18.980n 0 19.020n {vdd} 19.980n {vdd}
+ 20.020n 0 20.980n 0 21.020n {vdd} 21.980n {vdd} 22.020n 0 22.980n 0 23.020n {vdd} 23.980n {vdd}
+ 24.020n 0 24.980n 0 25.020n {vdd} 25.980n {vdd} 26.020n 0 26.980n 0 27.020n {vdd} 27.980n {vdd}
+ 28.020n 0 28.980n 0 29.020n {vdd} 29.980n {vdd} 30.020n 0 30.980n 0 31.020n {vdd} 31.980n {vdd}
+ 32.020n 0 32.980n 0 33.020n {vdd}) td={1n+td_d0}
vb_d0 prbs_d0 0 pwl(0.000n 0 1.980n 0 2.020n {vdd} 3.980n {vdd} 4.020n 0 4.980n 0 5.020n {vdd}
+ 5.980n {vdd} 6.020n 0 9.980n 0 10.020n {vdd} 12.980n {vdd} 13.020n 0 13.980n 0 14.020n {vdd}
+ 17.980n {vdd} 18.020n 0 21.980n 0 22.020n {vdd} 30.980n {vdd} 31.020n 0) td={1n+td_d0}
bd0 d0 0 v=sel*v(alt_d0)+(1-sel)*v(prbs_d0)
va_e0 alt_e0 0 pwl(0.000n {vdd} 1.230n {vdd} 1.270n 0 2.230n 0 2.270n {vdd} 3.230n {vdd} 3.270n 0
+ 4.230n 0 4.270n {vdd} 5.230n {vdd} 5.270n 0 6.230n 0 6.270n {vdd} 7.230n {vdd} 7.270n 0 8.230n 0
+ 8.270n {vdd} 9.230n {vdd} 9.270n 0 10.230n 0 10.270n {vdd} 11.230n {vdd} 11.270n 0 12.230n 0
+ 12.270n {vdd} 13.230n {vdd} 13.270n 0 14.230n 0 14.270n {vdd} 15.230n {vdd} 15.270n 0 16.230n 0
+ 16.270n {vdd} 17.230n {vdd} 17.270n 0 18.230n 0 18.270n {vdd} 19.230n {vdd} 19.270n 0 20.230n 0
+ 20.270n {vdd} 21.230n {vdd} 21.270n 0 22.230n 0 22.270n {vdd} 23.230n {vdd} 23.270n 0 24.230n 0
+ 24.270n {vdd} 25.230n {vdd} 25.270n 0 26.230n 0 26.270n {vdd} 27.230n {vdd} 27.270n 0 28.230n 0
+ 28.270n {vdd} 29.230n {vdd} 29.270n 0 30.230n 0 30.270n {vdd} 31.230n {vdd} 31.270n 0 32.230n 0
+ 32.270n {vdd} 33.230n {vdd} 33.270n 0) td={1n+td_e0+cke_delay-250p}
vb_e0 prbs_e0 0 pwl(0.000n 0 1.230n 0 1.270n {vdd} 2.230n {vdd} 2.270n 0 3.230n 0 3.270n {vdd}
+ 4.230n {vdd} 4.270n 0 5.230n 0 5.270n {vdd} 8.230n {vdd} 8.270n 0 11.230n 0 11.270n {vdd} 12.230n
+ {vdd} 12.270n 0 14.230n 0 14.270n {vdd} 16.230n {vdd} 16.270n 0 19.230n 0 19.270n {vdd} 20.230n
+ {vdd} 20.270n 0 23.230n 0 23.270n {vdd} 24.230n {vdd} 24.270n 0 32.230n 0 32.270n {vdd} 33.230n
+ {vdd} 33.270n 0) td={1n+td_e0+cke_delay-250p}
be0 e0 0 v=sel*v(alt_e0)+(1-sel)*v(prbs_e0)
va_d1 alt_d1 0 pwl(0.000n 0 1.480n 0 1.520n {vdd} 2.480n {vdd} 2.520n 0 3.480n 0 3.520n {vdd} 4.480n
+ {vdd} 4.520n 0 5.480n 0 5.520n {vdd} 6.480n {vdd} 6.520n 0 7.480n 0 7.520n {vdd} 8.480n {vdd}
+ 8.520n 0 9.480n 0 9.520n {vdd} 10.480n {vdd} 10.520n 0 11.480n 0 11.520n {vdd} 12.480n {vdd}
+ 12.520n 0 13.480n 0 13.520n {vdd} 14.480n {vdd} 14.520n 0 15.480n 0 15.520n {vdd} 16.480n {vdd}
+ 16.520n 0 17.480n 0 17.520n {vdd} 18.480n {vdd} 18.520n 0 19.480n 0 19.520n {vdd} 20.480n {vdd}
+ 20.520n 0 21.480n 0 21.520n {vdd} 22.480n {vdd} 22.520n 0 23.480n 0 23.520n {vdd} 24.480n {vdd}
+ 24.520n 0 25.480n 0 25.520n {vdd} 26.480n {vdd} 26.520n 0 27.480n 0 27.520n {vdd} 28.480n {vdd}
+ 28.520n 0 29.480n 0 29.520n {vdd} 30.480n {vdd} 30.520n 0 31.480n 0 31.520n {vdd} 32.480n {vdd}
+ 32.520n 0 33.480n 0 33.520n {vdd}) td={1n+td_d1+ckdb_delay-500p}
vb_d1 prbs_d1 0 pwl(0.000n 0 1.480n 0 1.520n {vdd} 7.480n {vdd} 7.520n 0 9.480n 0 9.520n {vdd}
+ 10.480n {vdd} 10.520n 0 12.480n 0 12.520n {vdd} 14.480n {vdd} 14.520n 0 15.480n 0 15.520n {vdd}
+ 16.480n {vdd} 16.520n 0 17.480n 0 17.520n {vdd} 18.480n {vdd} 18.520n 0 20.480n 0 20.520n {vdd}
+ 22.480n {vdd} 22.520n 0 24.480n 0 24.520n {vdd} 26.480n {vdd} 26.520n 0 33.480n 0 33.520n {vdd})
+ td={1n+td_d1+ckdb_delay-500p}
bd1 d1 0 v=sel*v(alt_d1)+(1-sel)*v(prbs_d1)
va_e1 alt_e1 0 pwl(0.000n {vdd} 1.730n {vdd} 1.770n 0 2.730n 0 2.770n {vdd} 3.730n {vdd} 3.770n 0
+ 4.730n 0 4.770n {vdd} 5.730n {vdd} 5.770n 0 6.730n 0 6.770n {vdd} 7.730n {vdd} 7.770n 0 8.730n 0
+ 8.770n {vdd} 9.730n {vdd} 9.770n 0 10.730n 0 10.770n {vdd} 11.730n {vdd} 11.770n 0 12.730n 0
+ 12.770n {vdd} 13.730n {vdd} 13.770n 0 14.730n 0 14.770n {vdd} 15.730n {vdd} 15.770n 0 16.730n 0
+ 16.770n {vdd} 17.730n {vdd} 17.770n 0 18.730n 0 18.770n {vdd} 19.730n {vdd} 19.770n 0 20.730n 0
+ 20.770n {vdd} 21.730n {vdd} 21.770n 0 22.730n 0 22.770n {vdd} 23.730n {vdd} 23.770n 0 24.730n 0
+ 24.770n {vdd} 25.730n {vdd} 25.770n 0 26.730n 0 26.770n {vdd} 27.730n {vdd} 27.770n 0 28.730n 0
+ 28.770n {vdd} 29.730n {vdd} 29.770n 0 30.730n 0 30.770n {vdd} 31.730n {vdd} 31.770n 0 32.730n 0
+ 32.770n {vdd} 33.730n {vdd} 33.770n 0) td={1n+td_e1+cke_delay+ckeb_delay-750p}
vb_e1 prbs_e1 0 pwl(0.000n 0 1.730n 0 1.770n {vdd} 3.730n {vdd} 3.770n 0 8.730n 0 8.770n {vdd}
+ 9.730n {vdd} 9.770n 0 10.730n 0 10.770n {vdd} 12.730n {vdd} 12.770n 0 13.730n 0 13.770n {vdd}
+ 14.730n {vdd} 14.770n 0 15.730n 0 15.770n {vdd} 20.730n {vdd} 20.770n 0 21.730n 0 21.770n {vdd}
+ 22.730n {vdd} 22.770n 0 23.730n 0 23.770n {vdd} 24.730n {vdd} 24.770n 0 25.730n 0 25.770n {vdd}
+ 26.730n {vdd} 26.770n 0 27.730n 0 27.770n {vdd} 28.730n {vdd} 28.770n 0) td={1n+td_e1+cke_delay+ckeb_delay-750p}
be1 e1 0 v=sel*v(alt_e1)+(1-sel)*v(prbs_e1)

* bare flop on 50 ps clocks, for the setup and hold time that the later stages need
* Its data toggles like d1 on nominal clocks, td_flop after the mid-period edge.
vckf ckf 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
vckfb ckfb 0 pulse({vdd} 0 0.975n 50p 50p 450p 1n)
vdf df 0 pulse(0 {vdd} {2.48n+td_flop} 40p 40p 960p 2n)
xflop df ckf ckfb qf vdd 0 deser_dff
* the next flop's pass gates and a short route
cl_qf qf 0 5f

vrstn rstn 0 pwl(0 0 {trel} 0 {trel+40p} {vdd})

xdut d0 d1 e0 e1 ckd ckdb cke ckeb rstn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7 clk250 vdd 0 deser
cl_dout0 dout0 0 10f
cl_eout0 eout0 0 10f
cl_dout1 dout1 0 10f
cl_eout1 eout1 0 10f
cl_dout2 dout2 0 10f
cl_eout2 eout2 0 10f
cl_dout3 dout3 0 10f
cl_eout3 eout3 0 10f
cl_dout4 dout4 0 10f
cl_eout4 eout4 0 10f
cl_dout5 dout5 0 10f
cl_eout5 eout5 0 10f
cl_dout6 dout6 0 10f
cl_eout6 eout6 0 10f
cl_dout7 dout7 0 10f
cl_eout7 eout7 0 10f
cl_clk250 clk250 0 10f

.control
save v(clk250) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(eout0)
+ v(eout1) v(eout2) v(eout3) v(eout4) v(eout5) v(eout6) v(eout7) v(xdut.a_d0) v(xdut.a_d1)
+ v(xdut.a_e0) v(xdut.a_e1) v(xdut.c250) v(xdut.c250b) v(xdut.c500) v(xdut.c500b) v(xdut.c_d0)
+ v(xdut.c_d1) v(xdut.c_e0) v(xdut.c_e1) v(xdut.ckd_i) v(xdut.ckdb_i) v(xdut.e_d0) v(xdut.e_d1)
+ v(xdut.e_e0) v(xdut.e_e1) v(xdut.f_d0) v(xdut.f_d1) v(xdut.f_e0) v(xdut.f_e1) v(xdut.h_d0)
+ v(xdut.h_d1) v(xdut.h_e0) v(xdut.o_d0) v(xdut.o_d1) v(xdut.o_e0) v(xdut.o_e1) v(xdut.pf_d0)
+ v(xdut.pf_d1) v(xdut.pf_e0) v(xdut.pf_e1) v(xdut.po_d0) v(xdut.po_d1) v(xdut.po_e0) v(xdut.po_e1)
+ v(xdut.q250n) v(xdut.q500n) v(vdd) v(qf)
let slow_ps = tcq_slow*1e12
let fast_ps = tcq_fast*1e12
echo "tcq_slow_ps = $&slow_ps"
echo "tcq_fast_ps = $&fast_ps"
setplot new

* bracket ends per stream (d0 e0 d1 e1, then the bare flop): late side passes at 250 ps and fails
* at 1000 ps, early side passes at 60 ps and fails at -700 ps
let late_pass = vector(5)*0 + 250p
let late_fail = vector(5)*0 + 1000p
let early_pass = vector(5)*0 + 60p
let early_fail = vector(5)*0 - 700p
let ends_ok = 1
let good = vector(5)*0

* run the early side first, then the late side; two end checks and eight halvings each
* Every transient starts from zero with uic, because the operating point ends in NaN in the clock buffers at
* slow_cold. The first checks come two clock periods later.
foreach side early late
  let run = 0
  repeat 10
    if run = 0
      let delay = {$side}_pass
    else
      if run = 1
        let delay = {$side}_fail
      else
        let delay = 0.5*({$side}_pass + {$side}_fail)
      end
    end
    let dd0 = delay[0]
    let de0 = delay[1]
    let dd1 = delay[2]
    let de1 = delay[3]
    let dfl = delay[4]
    alterparam td_d0=$&dd0
    alterparam td_e0=$&de0
    alterparam td_d1=$&dd1
    alterparam td_e1=$&de1
    alterparam td_flop=$&dfl
    alterparam sel=1
    alterparam trel=100n
    reset
    tran 5p 9.2n uic
    linearize
    let vth = 0.5*v(vdd)[0]
    let step = 5p

    * sample each first-stage output once per period, away from its own edges
    let errs = vector(5)*0
    let n = 1
    repeat 6
      let expect_even = n - 2*floor(n/2)
      let expect_odd = 1 - expect_even
      let i = floor((1n + n*1n + 950p)/step + 0.5)
      let errs[0] = errs[0] + ((v(xdut.a_d0)[i] gt vth) ne expect_even)
      let i = floor((2n + n*1n + 450p)/step + 0.5)
      let errs[1] = errs[1] + ((v(xdut.a_e0)[i] gt vth) ne expect_odd)
      let errs[2] = errs[2] + ((v(xdut.a_d1)[i] gt vth) ne expect_even)
      let errs[4] = errs[4] + ((v(qf)[i] gt vth) ne expect_even)
      let i = floor((2n + n*1n + 950p)/step + 0.5)
      let errs[3] = errs[3] + ((v(xdut.a_e1)[i] gt vth) ne expect_odd)
      let n = n + 1
    end
    let good = errs eq 0
    let unknown1.good = good
    setplot unknown1

    if run = 0
      let ends_ok = ends_ok & (vecmin(good) = 1)
    else
      if run = 1
        let ends_ok = ends_ok & (vecmax(good) = 0)
      else
        let {$side}_pass = good*delay + (1 - good)*{$side}_pass
        let {$side}_fail = (1 - good)*delay + good*{$side}_fail
      end
    end
    let run = run + 1
    echo "deser_margin: $side side, run $&run of 10"
  end
end

* slack against the slicer's clock-to-q range
let setup_slack = (late_pass - tcq_slow)*1e12
let hold_slack = (tcq_fast - early_pass)*1e12
let resolution_ps = (late_fail[0] - late_pass[0])*1e12
echo "first_stage_ends_ok = $&ends_ok"
echo "resolution_ps = $&resolution_ps"
let k = 0
foreach name d0 e0 d1 e1
  let su = setup_slack[k]
  let ho = hold_slack[k]
  echo "a_{$name}_setup_slack_ps = $&su"
  echo "a_{$name}_hold_slack_ps = $&ho"
  let k = k + 1
end

* setup and hold time of the bare flop from its data edge to the capturing edge half a period later
let flop_setup = 500p - late_pass[4]
let flop_hold = 500p + early_pass[4]
let su = flop_setup*1e12
let ho = flop_hold*1e12
echo "flop_setup_ps = $&su"
echo "flop_hold_ps = $&ho"

* windows of the later stages from one PRBS run out of reset: the hold window runs from the clock edge
* to the earliest data change after it, the setup window from the latest data change to the next edge.
* Slack is the window less the bare flop's setup or hold time. The slicers are at their fastest here, so
* that every first stage captures.
let fast = tcq_fast
alterparam td_d0=$&fast
alterparam td_e0=$&fast
alterparam td_d1=$&fast
alterparam td_e1=$&fast
alterparam sel=0
alterparam trel=5.3n
reset
tran 5p 32n uic
linearize
let vth = 0.5*v(vdd)[0]
let step = 5p
let npts = length(time)
let t_left = time[0,npts-2]
let flop_setup = unknown1.flop_setup
let flop_hold = unknown1.flop_hold

* b_d0 on ckd, half a period from ckdb
meas tran t0 when v(xdut.ckd_i)=$&vth rise=1 from=16n
let per = 1n
let setup_min = 1
let hold_min = 1
foreach nd xdut.a_d0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "b_d0_setup_window_ps = $&su"
echo "b_d0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "b_d0_setup_slack_ps = $&su"
echo "b_d0_hold_slack_ps = $&ho"
* c flops on ckd, d0, e0 and d1 behind the hold buffers on the edge that launched them
meas tran t0 when v(xdut.ckd_i)=$&vth rise=1 from=16n
let per = 1n
let setup_min = 1
let hold_min = 1
foreach nd xdut.h_d0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "c_d0_setup_window_ps = $&su"
echo "c_d0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "c_d0_setup_slack_ps = $&su"
echo "c_d0_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.h_e0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "c_e0_setup_window_ps = $&su"
echo "c_e0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "c_e0_setup_slack_ps = $&su"
echo "c_e0_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.h_d1
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "c_d1_setup_window_ps = $&su"
echo "c_d1_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "c_d1_setup_slack_ps = $&su"
echo "c_d1_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.a_e1
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "c_e1_setup_window_ps = $&su"
echo "c_e1_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "c_e1_setup_slack_ps = $&su"
echo "c_e1_hold_slack_ps = $&ho"
* e flops on c500
meas tran t0 when v(xdut.c500)=$&vth rise=1 from=16n
let per = 2n
let setup_min = 1
let hold_min = 1
foreach nd xdut.c_d0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "e_d0_setup_window_ps = $&su"
echo "e_d0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "e_d0_setup_slack_ps = $&su"
echo "e_d0_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.c_e0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "e_e0_setup_window_ps = $&su"
echo "e_e0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "e_e0_setup_slack_ps = $&su"
echo "e_e0_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.c_d1
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "e_d1_setup_window_ps = $&su"
echo "e_d1_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "e_d1_setup_slack_ps = $&su"
echo "e_d1_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.c_e1
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "e_e1_setup_window_ps = $&su"
echo "e_e1_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "e_e1_setup_slack_ps = $&su"
echo "e_e1_hold_slack_ps = $&ho"
* o flops on c500b
meas tran t0 when v(xdut.c500b)=$&vth rise=1 from=16n
let per = 2n
let setup_min = 1
let hold_min = 1
foreach nd xdut.c_d0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "o_d0_setup_window_ps = $&su"
echo "o_d0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "o_d0_setup_slack_ps = $&su"
echo "o_d0_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.c_e0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "o_e0_setup_window_ps = $&su"
echo "o_e0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "o_e0_setup_slack_ps = $&su"
echo "o_e0_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.c_d1
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "o_d1_setup_window_ps = $&su"
echo "o_d1_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "o_d1_setup_slack_ps = $&su"
echo "o_d1_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.c_e1
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "o_e1_setup_window_ps = $&su"
echo "o_e1_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "o_e1_setup_slack_ps = $&su"
echo "o_e1_hold_slack_ps = $&ho"
* f flops on c500b
meas tran t0 when v(xdut.c500b)=$&vth rise=1 from=16n
let per = 2n
let setup_min = 1
let hold_min = 1
foreach nd xdut.e_d0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "f_d0_setup_window_ps = $&su"
echo "f_d0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "f_d0_setup_slack_ps = $&su"
echo "f_d0_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.e_e0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "f_e0_setup_window_ps = $&su"
echo "f_e0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "f_e0_setup_slack_ps = $&su"
echo "f_e0_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.e_d1
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "f_d1_setup_window_ps = $&su"
echo "f_d1_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "f_d1_setup_slack_ps = $&su"
echo "f_d1_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.e_e1
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "f_e1_setup_window_ps = $&su"
echo "f_e1_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "f_e1_setup_slack_ps = $&su"
echo "f_e1_hold_slack_ps = $&ho"
* pf and po flops on c250
meas tran t0 when v(xdut.c250)=$&vth rise=1 from=16n
let per = 4n
let setup_min = 1
let hold_min = 1
foreach nd xdut.f_d0 xdut.o_d0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "p_d0_setup_window_ps = $&su"
echo "p_d0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "p_d0_setup_slack_ps = $&su"
echo "p_d0_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.f_e0 xdut.o_e0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "p_e0_setup_window_ps = $&su"
echo "p_e0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "p_e0_setup_slack_ps = $&su"
echo "p_e0_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.f_d1 xdut.o_d1
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "p_d1_setup_window_ps = $&su"
echo "p_d1_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "p_d1_setup_slack_ps = $&su"
echo "p_d1_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.f_e1 xdut.o_e1
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "p_e1_setup_window_ps = $&su"
echo "p_e1_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "p_e1_setup_slack_ps = $&su"
echo "p_e1_hold_slack_ps = $&ho"
* output register on c250b
meas tran t0 when v(xdut.c250b)=$&vth rise=1 from=16n
let per = 4n
let setup_min = 1
let hold_min = 1
foreach nd xdut.pf_d0 xdut.po_d0 xdut.f_d0 xdut.o_d0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "w_d0_setup_window_ps = $&su"
echo "w_d0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "w_d0_setup_slack_ps = $&su"
echo "w_d0_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.pf_e0 xdut.po_e0 xdut.f_e0 xdut.o_e0
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "w_e0_setup_window_ps = $&su"
echo "w_e0_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "w_e0_setup_slack_ps = $&su"
echo "w_e0_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.pf_d1 xdut.po_d1 xdut.f_d1 xdut.o_d1
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "w_d1_setup_window_ps = $&su"
echo "w_d1_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "w_d1_setup_slack_ps = $&su"
echo "w_d1_hold_slack_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd xdut.pf_e1 xdut.po_e1 xdut.f_e1 xdut.o_e1
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "w_e1_setup_window_ps = $&su"
echo "w_e1_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "w_e1_setup_slack_ps = $&su"
echo "w_e1_hold_slack_ps = $&ho"
* divide by 2 loop
meas tran t0 when v(xdut.ckdb_i)=$&vth rise=1 from=16n
let per = 1n
let setup_min = 1
let hold_min = 1
foreach nd xdut.q500n
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "div2_setup_window_ps = $&su"
echo "div2_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "div2_setup_slack_ps = $&su"
echo "div2_hold_slack_ps = $&ho"
* divide by 4 loop
meas tran t0 when v(xdut.c500)=$&vth rise=1 from=16n
let per = 2n
let setup_min = 1
let hold_min = 1
foreach nd xdut.q250n
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "div4_setup_window_ps = $&su"
echo "div4_hold_window_ps = $&ho"
let su = (setup_min - flop_setup)*1e12
let ho = (hold_min - flop_hold)*1e12
echo "div4_setup_slack_ps = $&su"
echo "div4_hold_slack_ps = $&ho"
* outputs against the rising clk250 edge that the logic samples on
meas tran t0 when v(clk250)=$&vth rise=1 from=16n
let per = 4n
let setup_min = 1
let hold_min = 1
foreach nd dout0 dout2 dout4 dout6
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "outputs_d0_setup_window_ps = $&su"
echo "outputs_d0_hold_window_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd eout0 eout2 eout4 eout6
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "outputs_e0_setup_window_ps = $&su"
echo "outputs_e0_hold_window_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd dout1 dout3 dout5 dout7
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "outputs_d1_setup_window_ps = $&su"
echo "outputs_d1_hold_window_ps = $&ho"
let setup_min = 1
let hold_min = 1
foreach nd eout1 eout3 eout5 eout7
  let x = v($nd) - vth
  let x0 = x[0,npts-2]
  let x1 = x[1,npts-1]
  let crossing = ((x0*x1) le 0) & (x0 ne x1) & (t_left gt 16n)
  let tc = t_left + step*x0/(x0 - x1 + (x0 eq x1))
  let ph = tc - t0 - per*floor((tc - t0)/per)
  let hold = vecmin(ph + 1 - crossing)
  let setup = vecmin(per - ph + 1 - crossing)
  if hold lt hold_min
    let hold_min = hold
  end
  if setup lt setup_min
    let setup_min = setup
  end
end
let su = setup_min*1e12
let ho = hold_min*1e12
echo "outputs_e1_setup_window_ps = $&su"
echo "outputs_e1_hold_window_ps = $&ho"
.endc
.end
