* Charge pump testbench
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
Rctrl vset vctrl 10
Cw_vctrl vctrl vss {0.6f*wire}

* Pfd-like drivers: 20 ps edges through 300 ohm into inverters
Vup_a up_src 0 PULSE({vdd} 0 1n 20p 20p 2n 20n)
Vup_b upb_src 0 PULSE(0 {vdd} 1n 20p 20p 2n 20n)
Vdn_a dn_src 0 PULSE({vdd} 0 3.5n 20p 20p 2n 20n)
Vdn_b dnb_src 0 PULSE(0 {vdd} 3.5n 20p 20p 2n 20n)
Rup_a up_src up_in 300
Rup_b upb_src upb_in 300
Rdn_a dn_src dn_in 300
Rdn_b dnb_src dnb_in 300
Xdrv_up up_in up vdd vss bench_inv wp=4 wn=4
Xdrv_upb upb_in upb vdd vss bench_inv wp=4 wn=4
Xdrv_dn dn_in dn vdd vss bench_inv wp=4 wn=4
Xdrv_dnb dnb_in dnb vdd vss bench_inv wp=4 wn=4
Cw_up up vss {0.6f*wire}
Cw_upb upb vss {0.6f*wire}
Cw_dn dn vss {0.6f*wire}
Cw_dnb dnb vss {0.6f*wire}

* Static controls through inverter pairs
Vip0 ip0_src 0 {vdd}
Vip1 ip1_src 0 0
Vip2 ip2_src 0 0
Vip3 ip3_src 0 {vdd}
Vwide wide_src 0 0
Xc0a ip0_src ip0_m vdd vss bench_inv wp=2 wn=2
Xc0b ip0_m ip0 vdd vss bench_inv wp=2 wn=2
Xc1a ip1_src ip1_m vdd vss bench_inv wp=2 wn=2
Xc1b ip1_m ip1 vdd vss bench_inv wp=2 wn=2
Xc2a ip2_src ip2_m vdd vss bench_inv wp=2 wn=2
Xc2b ip2_m ip2 vdd vss bench_inv wp=2 wn=2
Xc3a ip3_src ip3_m vdd vss bench_inv wp=2 wn=2
Xc3b ip3_m ip3 vdd vss bench_inv wp=2 wn=2
Xwa wide_src wideb vdd vss bench_inv wp=2 wn=2
Xwb wideb wide vdd vss bench_inv wp=2 wn=2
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
let vdd_level = @vdd[dc]

* Static currents: up pulse from 1 to 3 ns, down pulse from 3.5 to 5.5 ns
compose vset values 0.2 0.325 0.45 0.2 0.325 0.45 0.325 0.325 0.325 0.325
compose code values 9 9 9 9 9 9 0 15 0 15
compose wmode values 0 0 0 1 1 1 0 0 1 1
let k = 0
while k < 10
  let vv = vset[k]
  let cc = code[k]
  let ww = wmode[k]
  let b0 = vdd_level*(cc - 2*floor(cc/2))
  let b1 = vdd_level*(floor(cc/2) - 2*floor(cc/4))
  let b2 = vdd_level*(floor(cc/4) - 2*floor(cc/8))
  let b3 = vdd_level*floor(cc/8)
  let bw = vdd_level*ww
  alter vctrl dc = $&vv
  alter vip0 dc = $&b0
  alter vip1 dc = $&b1
  alter vip2 dc = $&b2
  alter vip3 dc = $&b3
  alter vwide dc = $&bw
  let iup = -1e9
  tran 5p 6n

  * Average on a uniform grid, 5 ps a point
  linearize i(vctrl) i(vdd)
  let iup = 1e6*mean(i(vctrl)[440,580])
  let idn = -1e6*mean(i(vctrl)[940,1080])
  let idle = 1e6*mean(i(vctrl)[80,180])
  let pw = -1e3*vdd_level*mean(i(vdd)[80,180])
  let mis = 200*(iup - idn)/(iup + idn)
  let mv = vv*1000
  if ww > 0.5
    set mode = wide
  else
    set mode = narrow
  end
  set tag = code{$&cc}_{$mode}_vctrl{$&mv}
  if iup < -1e8
    echo "FAILED: static run $tag did not complete"
  else
    echo "i_up_ua_$tag = $&iup"
    echo "i_dn_ua_$tag = $&idn"
    echo "mismatch_pct_$tag = $&mis"
    echo "i_idle_ua_$tag = $&idle"
    echo "power_mw_$tag = $&pw"
  end
  destroy all
  let k = k + 1
end

* Locked pulses: up and down together, 40 ps at half height, every 4 ns
alter @vup_a[pulse] = [ $&vdd_level 0 1n 20p 20p 20p 4n ]
alter @vup_b[pulse] = [ 0 $&vdd_level 1n 20p 20p 20p 4n ]
alter @vdn_a[pulse] = [ $&vdd_level 0 1n 20p 20p 20p 4n ]
alter @vdn_b[pulse] = [ 0 $&vdd_level 1n 20p 20p 20p 4n ]
alter vip0 dc = $&vdd_level
alter vip1 dc = 0
alter vip2 dc = 0
alter vip3 dc = $&vdd_level
compose vset values 0.2 0.325 0.45 0.2 0.325 0.45
compose wmode values 0 0 0 1 1 1
let k = 0
while k < 6
  let vv = vset[k]
  let ww = wmode[k]
  let bw = vdd_level*ww
  alter vctrl dc = $&vv
  alter vwide dc = $&bw
  let qnet = -1e9
  tran 1p 9n 0 2p

  * Integrate the second cycle on a 1 ps grid
  linearize i(vctrl)
  let qnet = 1e15*4e-9*mean(i(vctrl)[4500,8499])
  let mv = vv*1000
  if ww > 0.5
    set mode = wide
  else
    set mode = narrow
  end
  set tag = code9_{$mode}_vctrl{$&mv}
  if qnet < -1e8
    echo "FAILED: locked run $tag did not complete"
  else
    echo "q_net_fc_lock_$tag = $&qnet"
  end
  destroy all
  let k = k + 1
end
.endc
.end
