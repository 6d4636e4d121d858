* Charge pump locked charge with the PFD
.options method=trap

* Add 1 Gohm from every node to ground so the operating point converges at -40 C,
* where stacks of off switches leave nodes without a DC path
.options rshunt=1e9

* Supplies and pump bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Iicp icp vss 10u
Ricp icp vss 1meg
Cw_icp icp vss {0.6f*wire}

* Hold vctrl
Vctrl vset 0 0.325
Rctrl vset vctrl {10*rscale}
Cw_vctrl vctrl vss {0.6f*wire}

* Reference and divider edges together, 20 ps through 200 ohm into driver pairs
Vref ref_src 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Vdiv div_src 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref ref_src ref_in {200*rscale}
Rdiv div_src div_in {200*rscale}
Xref_a ref_in ref_m vdd vss bench_inv wp=2 wn=2
Xref_b ref_m ref vdd vss bench_inv wp=4 wn=4
Xdiv_a div_in div_m vdd vss bench_inv wp=2 wn=2
Xdiv_b div_m div vdd vss bench_inv wp=4 wn=4
Cw_ref_m ref_m vss {0.15f*wire}
Cw_div_m div_m vss {0.15f*wire}
Cw_ref ref vss {0.6f*wire}
Cw_div div vss {0.6f*wire}

* Detector
Xpfd ref div up upb dn dnb vdd vss pfd
Cw_up up vss {0.6f*wire}
Cw_upb upb vss {0.6f*wire}
Cw_dn dn vss {0.6f*wire}
Cw_dnb dnb vss {0.6f*wire}

* Start with both registers clear, since the kept nodes leave no unique operating point
.ic v(xpfd.xref.x)={vdd} v(xpfd.xref.y)={vdd} v(xpfd.xdiv.x)={vdd} v(xpfd.xdiv.y)={vdd}

* Code 9 and the mode through driver pairs
Vip0 ip0_src 0 {vdd}
Vip1 ip1_src 0 0
Vip2 ip2_src 0 0
Vip3 ip3_src 0 {vdd}
Vwide wide_src 0 0
Vwideb wideb_src 0 {vdd}
Xc0a ip0_src ip0_m vdd vss bench_inv wp=2 wn=2
Xc0b ip0_m ip0 vdd vss bench_inv wp=2 wn=2
Xc1a ip1_src ip1_m vdd vss bench_inv wp=2 wn=2
Xc1b ip1_m ip1 vdd vss bench_inv wp=2 wn=2
Xc2a ip2_src ip2_m vdd vss bench_inv wp=2 wn=2
Xc2b ip2_m ip2 vdd vss bench_inv wp=2 wn=2
Xc3a ip3_src ip3_m vdd vss bench_inv wp=2 wn=2
Xc3b ip3_m ip3 vdd vss bench_inv wp=2 wn=2
Xwa wide_src wide_m vdd vss bench_inv wp=2 wn=2
Xwb wide_m wide vdd vss bench_inv wp=2 wn=2
Xwba wideb_src wideb_m vdd vss bench_inv wp=2 wn=2
Xwbb wideb_m wideb vdd vss bench_inv wp=2 wn=2
Cw_ip0_m ip0_m vss {0.15f*wire}
Cw_ip1_m ip1_m vss {0.15f*wire}
Cw_ip2_m ip2_m vss {0.15f*wire}
Cw_ip3_m ip3_m vss {0.15f*wire}
Cw_wide_m wide_m vss {0.15f*wire}
Cw_wideb_m wideb_m vss {0.15f*wire}
Cw_ip0 ip0 vss {0.6f*wire}
Cw_ip1 ip1 vss {0.6f*wire}
Cw_ip2 ip2 vss {0.6f*wire}
Cw_ip3 ip3 vss {0.6f*wire}
Cw_wide wide vss {0.6f*wire}
Cw_wideb wideb vss {0.6f*wire}

* Pump
Xcp up upb dn dnb wide wideb ip0 ip1 ip2 ip3 icp vctrl vdd vss cp

.subckt bench_inv in out vdd vss wp=1 wn=1
Np out in vdd vdd pmos_lvt l=20n nfin={wp}
Nn out in vss vss nmos_lvt l=20n nfin={wn}
.ends bench_inv

.control
set noaskquit
let vdd_level = @vdd[dc]
let failed = 0
let step_max = 0
let settle_max = 0
let q_narrow = vector(3)
let q_wide = vector(3)

* Locked cycles: edges at 1 ns and every 4 ns, the last cycle judged
compose vset values 0.2 0.325 0.45 0.2 0.325 0.45
compose wmode values 0 0 0 1 1 1
let k = 0
while k < 6
  let vv = vset[k]
  let ww = wmode[k]
  let bw = vdd_level*ww
  let bwb = vdd_level*(1 - ww)
  alter vctrl dc = $&vv
  alter vwide dc = $&bw
  alter vwideb dc = $&bwb
  tran 1p 11n 0 2p

  let mv = vv*1000
  if ww > 0.5
    set mode = w
  else
    set mode = n
  end
  set tag = {$mode}_fc_vctrl{$&mv}

  * Check that the run reached its end
  let t_end = time[length(time)-1]
  if t_end < 10.99n
    echo "FAILED: run q_$tag stopped at $&t_end"
    let failed = failed + 1
  end

  * Net charge into vctrl around the edges at 5 and 9 ns
  let q_prev = 1e9
  let q_last = 1e9
  meas tran q_prev integ i(vctrl) from=3n to=7n
  meas tran q_last integ i(vctrl) from=7n to=11n
  if (abs(q_prev) > 1e8) or (abs(q_last) > 1e8)
    echo "FAILED: a charge measure of run q_$tag failed"
    let failed = failed + 1
  end
  let qf = 1e15*q_last
  let settle = 1e15*abs(q_last - q_prev)
  if settle > settle_max
    let settle_max = settle
  end
  echo "q_$tag = $&qf"
  let index = k - 3*ww
  if ww > 0.5
    let q_wide[index] = qf
  else
    let q_narrow[index] = qf
  end
  destroy all
  let k = k + 1
end

* Lock-point step when wide falls, (q_n - q_w/9) / I_P
let steps = abs(q_narrow - q_wide/9)
let step_max = vecmax(steps)
echo "charge_step_fc = $&step_max"
echo "settle_fc = $&settle_max"
echo "failed_runs = $&failed"
if failed > 0
  quit 1
end
echo "pump charge bench done"
.endc
.end
