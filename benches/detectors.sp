* Detectors driven by the DTC and the divider
.param code=140 trim=4 ip_code=9 ratio=8 edge=18p
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}

* A 1 Gohm shunt on every node gives the divider's dynamic nodes a DC path for the operating point
.options method=trap chgtol=5e-16 rshunt=1e9

* Supplies
Vdd vdd 0 {vdd}
Vdl vdd_logic 0 {vdd}

* Reference at 250 MHz, held low until the divider runs. The control section sets the pulse's delay
* while the reference is low, which places the next edge and keeps the source's breakpoints.
Vref ref_src 0 pulse(0 {vdd} 1u {edge} {edge} {2n - edge} 4n)

* Reference through a source resistor and a driver pair, as the DTC bench feeds it
Rref ref_src ref_r {300*rscale}
Np_ref1 ref_b ref_r vdd vdd pmos_lvt l=20n nfin=2
Nn_ref1 ref_b ref_r 0 0 nmos_lvt l=20n nfin=2
Np_ref2 in ref_b vdd vdd pmos_lvt l=20n nfin=4
Nn_ref2 in ref_b 0 0 nmos_lvt l=20n nfin=4
Cw_ref_b ref_b 0 {0.15f*wire}
Cw_in in 0 {1f*wire}

* Bias block from the chip's 10 uA reference, presets low
Iref 0 iref 10u
Rref_source iref 0 10Meg
Vpre pre_src 0 0
Rpre0 pre_src pre0 {300*rscale}
Rpre1 pre_src pre1 {300*rscale}
Xbias iref pre0 pre1 0 icp ivco ibuf idtc vpre vdd 0 bias
.nodeset v(iref)=0.32 v(idtc)=0.28
Cw_iref iref 0 {1f*wire}
Cw_pre0 pre0 0 {0.6f*wire}
Cw_pre1 pre1 0 {0.6f*wire}
Cw_idtc idtc 0 {0.6f*wire}
Cw_vpre vpre 0 {0.6f*wire}
Cw_icp icp 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}

* One ring tail unit on ivco
Nunit_load unit_d ivco 0 0 nmos_lvt l=40n nfin=16
Runit_load vdd unit_d {10k*rscale}
Cw_ivco ivco 0 {0.6f*wire}
Cw_unit_d unit_d 0 {0.15f*wire}

* DTC at a fixed code, its bits held through the logic's source resistance
Vc0 c0_src 0 {vdd*bit(code, 1)}
Vc1 c1_src 0 {vdd*bit(code, 2)}
Vc2 c2_src 0 {vdd*bit(code, 4)}
Vc3 c3_src 0 {vdd*bit(code, 8)}
Vc4 c4_src 0 {vdd*bit(code, 16)}
Vc5 c5_src 0 {vdd*bit(code, 32)}
Vc6 c6_src 0 {vdd*bit(code, 64)}
Vc7 c7_src 0 {vdd*bit(code, 128)}
Vc8 c8_src 0 {vdd*bit(code, 256)}
Vc9 c9_src 0 {vdd*bit(code, 512)}
Rc0 c0_src c0 {200*rscale}
Rc1 c1_src c1 {200*rscale}
Rc2 c2_src c2 {200*rscale}
Rc3 c3_src c3 {200*rscale}
Rc4 c4_src c4 {200*rscale}
Rc5 c5_src c5 {200*rscale}
Rc6 c6_src c6 {200*rscale}
Rc7 c7_src c7 {200*rscale}
Rc8 c8_src c8 {200*rscale}
Rc9 c9_src c9 {200*rscale}
Cw_c0 c0 0 {0.6f*wire}
Cw_c1 c1 0 {0.6f*wire}
Cw_c2 c2 0 {0.6f*wire}
Cw_c3 c3 0 {0.6f*wire}
Cw_c4 c4 0 {0.6f*wire}
Cw_c5 c5 0 {0.6f*wire}
Cw_c6 c6 0 {0.6f*wire}
Cw_c7 c7 0 {0.6f*wire}
Cw_c8 c8 0 {0.6f*wire}
Cw_c9 c9 0 {0.6f*wire}
Xdtc in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 idtc ref_dtc vdd 0 dtc
Cw_ref_dtc ref_dtc 0 {1f*wire}

* Divider clock at 2 GHz through a source resistor and a driver pair, ratio 8 gives 250 MHz
Vclk clk_src 0 pulse(0 {vdd} 0.1n 20p 20p 230p 500p)
Rclk clk_src clk_r {200*rscale}
Np_clk1 clk_b clk_r vdd vdd pmos_lvt l=20n nfin=2
Nn_clk1 clk_b clk_r 0 0 nmos_lvt l=20n nfin=2
Np_clk2 clk clk_b vdd vdd pmos_lvt l=20n nfin=4
Nn_clk2 clk clk_b 0 0 nmos_lvt l=20n nfin=4
Cw_clk_b clk_b 0 {0.15f*wire}
Cw_clk clk 0 {0.6f*wire}
Vp0 p0_src 0 {vdd*bit(ratio, 1)}
Vp1 p1_src 0 {vdd*bit(ratio, 2)}
Vp2 p2_src 0 {vdd*bit(ratio, 4)}
Vp3 p3_src 0 {vdd*bit(ratio, 8)}
Vp4 p4_src 0 {vdd*bit(ratio, 16)}
Rp0 p0_src p0 {2k*rscale}
Rp1 p1_src p1 {2k*rscale}
Rp2 p2_src p2 {2k*rscale}
Rp3 p3_src p3 {2k*rscale}
Rp4 p4_src p4 {2k*rscale}
Cw_p0 p0 0 {0.6f*wire}
Cw_p1 p1 0 {0.6f*wire}
Cw_p2 p2 0 {0.6f*wire}
Cw_p3 p3 0 {0.6f*wire}
Cw_p4 p4 0 {0.6f*wire}
Xmmd clk p0 p1 p2 p3 p4 div vdd 0 mmd
Cw_div div 0 {0.6f*wire}

* div also clocks the logic
Xdiv_logic div div_logic vdd_logic 0 logic_pair
Cw_div_logic div_logic 0 {0.15f*wire}

* PFD into the pump at code 9, narrow mode, vctrl held mid-window
Xpfd ref_dtc div up upb dn dnb vdd 0 pfd
Cw_up up 0 {0.6f*wire}
Cw_upb upb 0 {0.6f*wire}
Cw_dn dn 0 {0.6f*wire}
Cw_dnb dnb 0 {0.6f*wire}
Vip0 ip0_src 0 {vdd*bit(ip_code, 1)}
Vip1 ip1_src 0 {vdd*bit(ip_code, 2)}
Vip2 ip2_src 0 {vdd*bit(ip_code, 4)}
Vip3 ip3_src 0 {vdd*bit(ip_code, 8)}
Vwide wide_src 0 0
Vwideb wideb_src 0 {vdd}
Rip0 ip0_src ip0 {200*rscale}
Rip1 ip1_src ip1 {200*rscale}
Rip2 ip2_src ip2 {200*rscale}
Rip3 ip3_src ip3 {200*rscale}
Rwide wide_src wide {200*rscale}
Rwideb wideb_src wideb {200*rscale}
Cw_ip0 ip0 0 {0.6f*wire}
Cw_ip1 ip1 0 {0.6f*wire}
Cw_ip2 ip2 0 {0.6f*wire}
Cw_ip3 ip3 0 {0.6f*wire}
Cw_wide wide 0 {0.6f*wire}
Cw_wideb wideb 0 {0.6f*wire}
Xcp up upb dn dnb wide wideb ip0 ip1 ip2 ip3 icp vctrl vdd 0 cp
Vctrl vctrl_src 0 0.325
Rctrl vctrl_src vctrl {10*rscale}
Cw_vctrl vctrl 0 {0.6f*wire}

* Discriminator into the logic's input
Xdapd ref_dtc div fld vdd 0 dapd
Cw_fld fld 0 {0.6f*wire}
Xfld_logic fld fld_logic vdd_logic 0 logic_pair
Cw_fld_logic fld_logic 0 {0.15f*wire}

* Bang-bang flop at the trim code, into the logic's input
Vt0 t0_src 0 {vdd*bit(trim, 1)}
Vt1 t1_src 0 {vdd*bit(trim, 2)}
Vt2 t2_src 0 {vdd*bit(trim, 4)}
Vt3 t3_src 0 {vdd*bit(trim, 8)}
Rt0 t0_src t0 {200*rscale}
Rt1 t1_src t1 {200*rscale}
Rt2 t2_src t2 {200*rscale}
Rt3 t3_src t3 {200*rscale}
Cw_t0 t0 0 {0.6f*wire}
Cw_t1 t1 0 {0.6f*wire}
Cw_t2 t2 0 {0.6f*wire}
Cw_t3 t3 0 {0.6f*wire}
Xbbpd ref_dtc div early t0 t1 t2 t3 vdd 0 bbpd
Cw_early early 0 {0.6f*wire}
Xearly_logic early early_logic vdd_logic 0 logic_pair
Cw_early_logic early_logic 0 {0.15f*wire}

.save v(ref_dtc) v(div) v(up) v(dn) v(fld) v(early)

.control
set noaskquit
let vdd_level = @vdd[dc]
let half = vdd_level/2
let edge = 18p
let high_time = 2n - edge
* At 3 ps the ff run stopped with timestep too small where fld first rose
let max_step = 2p
let t_stop = 200n

* Offsets (div less ref_dtc) held two cycles each, then four bisections interleaved: the discriminator's
* early and late edges, each after a cycle with fld low, and the flop's threshold after an early and
* after a late decision, each right after a discriminator trial on the same side.
* compose would read a value list with minus signs as one expression
let steps = vector(12)
let steps[0] = -100p
let steps[1] = -100p
let steps[2] = 0
let steps[3] = 0
let steps[4] = 100p
let steps[5] = 100p
let steps[6] = 0
let steps[7] = 0
let steps[8] = 20p
let steps[9] = 20p
let steps[10] = -20p
let steps[11] = -20p
let nsteps = length(steps)
let nsearch = 4
let start_limit = 6
let de_flag = -68p
let de_clear = -20p
let dl_clear = 20p
let dl_flag = 68p
let be_early = -8p
let be_late = 8p
let bl_early = -8p
let bl_late = 8p

* Roles: 0 start, 1 step, 2 discriminator early edge, 3 flop after early, 4 discriminator late edge,
* 5 flop after late, 6 tail
let phase = 0
let index = 0
let role = 0
let target = 0
let cycle = 0
let failed = 0

* Where Newton, gmin and source stepping fail (the latches at ff), the operating point is the end of a
* 2 ns transient at a 2 ps step
optran 1 1 1 2p 2n 0

* Hold the reference until the divider's first edge, then start it about one DTC delay ahead of a divider edge
let dtc_guess = 0.2n
let look = 4.5n
let t_first = -1
stop when time > $&look
tran 1p $&t_stop 0 $&max_step
while look < 20n
  * Count div's rising crossings first, so the measure never runs before an edge and fails
  let div_high = v(div) gt half
  let samples = length(div_high)
  let div_rises = mean(div_high[1,samples-1] * (1 - div_high[0,samples-2])) * (samples - 1)
  if div_rises > 0.5
    meas tran t_first when v(div)=$&half rise=1 > meas.txt
    break
  end
  let look = look + 4n
  delete all
  stop when time > $&look
  resume
end
if t_first < 0
  echo "div did not rise in the first $&look"
  let failed = failed + 1
  let phase = 4
end
let rise = t_first - dtc_guess + 4n*(1 + floor((look - t_first + dtc_guess)/4n))
let delay = rise
alter @vref[pulse] = [ 0 $&vdd_level $&delay $&edge $&edge $&high_time 4n ]
let stop_at = rise + 2.5n
delete all
stop when time > $&stop_at
if phase < 4
  resume
end
while phase < 4
  * Measure the cycle; a failed measure keeps its old value, so clear each one first
  let t_ref = -1
  let t_div = -1
  let fld_level = -1
  let early_level = -1
  let td_ref = rise - 0.1n
  meas tran t_ref when v(ref_dtc)=$&half rise=1 td=$&td_ref > meas.txt
  if t_ref < 0
    echo "no ref_dtc edge in cycle $&cycle"
    let failed = failed + 1
    break
  end
  let td_div = t_ref - 2n
  if td_div < 0
    let td_div = 0
  end
  meas tran t_div when v(div)=$&half rise=1 td=$&td_div > meas.txt
  let t_read = rise + 2.4n
  meas tran fld_level find v(fld) at=$&t_read > meas.txt
  meas tran early_level find v(early) at=$&t_read > meas.txt
  if (fld_level < 0) or (early_level < 0)
    echo "no fld or early level in cycle $&cycle"
    let failed = failed + 1
    break
  end
  let offset = 2n
  if t_div > 0
    let offset = t_div - t_ref
  end
  let flag = fld_level gt half
  let early_bit = early_level gt half
  let offset_ps = offset*1e12
  let target_ps = target*1e12
  echo "cycle $&cycle role $&role target_ps $&target_ps offset_ps $&offset_ps fld $&flag early $&early_bit"

  * Narrow the search this cycle belonged to
  if role = 2
    if flag
      let de_flag = offset
    else
      let de_clear = offset
    end
  end
  if role = 3
    if early_bit
      let be_early = offset
    else
      let be_late = offset
    end
  end
  if role = 4
    if flag
      let dl_flag = offset
    else
      let dl_clear = offset
    end
  end
  if role = 5
    if early_bit
      let bl_early = offset
    else
      let bl_late = offset
    end
  end

  * Pick the next cycle
  if phase = 0
    if (abs(offset) < 3p) and (cycle >= 1)
      let phase = 1
      let index = 0
    else
      if cycle >= start_limit
        echo "the reference did not align with div in $&start_limit cycles"
        let failed = failed + 1
        break
      end
      let role = 0
      let target = 0
    end
  end
  if phase = 1
    if index < nsteps
      let role = 1
      let target = steps[index]
      let index = index + 1
    else
      let phase = 2
      let index = 0
    end
  end
  if phase = 2
    if index < 4*nsearch
      let role = 2 + index - 4*floor(index/4)
      if role = 2
        let target = (de_flag + de_clear)/2
      end
      if role = 3
        let target = (be_early + be_late)/2
      end
      if role = 4
        let target = (dl_clear + dl_flag)/2
      end
      if role = 5
        let target = (bl_early + bl_late)/2
      end
      let index = index + 1
    else
      let phase = 3
      let role = 6
      let target = 0
    end
  else
    if phase = 3
      let phase = 4
    end
  end
  if phase < 4
    * Move the next edge while the reference is low, by at most 1.4 ns earlier or 0.45 ns later
    let delta = offset - target
    if delta > 0.45n
      let delta = delta - 4n
    end
    if delta < -1.4n
      let delta = -1.4n
    end
    let delay = delay + delta
    let rise = rise + 4n + delta
    alter @vref[pulse] = [ 0 $&vdd_level $&delay $&edge $&edge $&high_time 4n ]
    let stop_at = rise + 2.5n
    if stop_at > t_stop - 1n
      echo "the run needs more than $&t_stop"
      let failed = failed + 1
      break
    end
    delete all
    stop when time > $&stop_at
    resume
  end
  let cycle = cycle + 1
end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata detectors.dat v(ref_dtc) v(div) v(up) v(dn) v(fld) v(early)
echo "deck_failures $&failed"
rusage time
echo "detectors run complete"
.endc
.end
