* Bias outputs, preset levels and the ring's bias start

* supply and reference current
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Rref iref 0 1meg

* preset select through the logic's source impedance
.param pre0_level=0 pre1_level=0
Vpre0 pre0_src 0 {pre0_level}
Vpre1 pre1_src 0 dc {pre1_level} pwl(0 0 10n 0 10.02n {vdd})
Rpre0 pre0_src pre0 300
Rpre1 pre1_src pre1 300

Xbias iref pre0 pre1 0 icp ivco ibuf idtc vpre vdd 0 bias

* pump and DTC diode loads
Vicp_meas vdd icp_ld 0
Nicp_ld icp icp icp_ld vdd pmos_lvt l=40n nfin=4
Vidtc_meas vdd idtc_ld 0
Nidtc_ld idtc idtc idtc_ld vdd pmos_lvt l=40n nfin=4

* two buffer tails, each twice the reference device
Vbuf1_meas vdd buf1 0.35
Nbuf1 buf1 ibuf 0 0 nmos_lvt l=40n nfin=8
Vbuf2_meas vdd buf2 0.35
Nbuf2 buf2 ibuf 0 0 nmos_lvt l=40n nfin=8

* one ring tail unit
Nunit unit_d ivco 0 0 nmos_lvt l=40n nfin=16
Vunit_d unit_d 0 0.3

* loop filter stood in by its capacitors behind the preset switch
Rsw vpre vlf 500
Clf vlf 0 {10.7p*cscale}

Cw_icp icp 0 {0.6f*wire}
Cw_idtc idtc 0 {0.6f*wire}
Cw_ibuf ibuf 0 {0.6f*wire}
Cw_ivco ivco 0 {0.6f*wire}
Cw_vpre vpre 0 {0.6f*wire}

* Start-up copy, sequenced as the logic does: the supply ramps with fast high, fast falls after 2,048
* reference cycles and BIAS_WAIT ends after 24,576. Each source's dc value is its settled level with
* fast low, which the operating points use, while the transient starts from the ramp's zero.
.param t_fast=8.192u t_wait=98.304u t_stop=800u
.csparam t_fast={t_fast}
.csparam t_wait={t_wait}
.csparam t_stop={t_stop}
Vdd_start vdd_start 0 dc {vdd} ac 1 pwl(0 0 100n {vdd})
Iref_start 0 iref_start dc 10u pwl(0 0 100n 10u)
Rref_start iref_start 0 1meg
Vfast fast_src 0 dc 0 pwl(0 0 100n {vdd} {t_fast} {vdd} {t_fast+20p} 0)
Rfast fast_src fast 300
Xbias_start iref_start 0 0 fast icp_start ivco_start ibuf_start idtc_start vpre_start vdd_start 0 bias
Vcp_start vdd_start icp_start 0.3
Vdtc_start vdd_start idtc_start 0.3
Cw_fast fast 0 {0.6f*wire}
Cw_ivco_start ivco_start 0 {0.6f*wire}

* ring's tail DACs at band 20, bits through the logic's source impedance
.param band=20
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)} bit3={floor(band/8) - 2*floor(band/16)}
.param bit4={floor(band/16) - 2*floor(band/32)}
Vb0 b0_src 0 dc {vdd*bit0} pwl(0 0 100n {vdd*bit0})
Vb1 b1_src 0 dc {vdd*bit1} pwl(0 0 100n {vdd*bit1})
Vb2 b2_src 0 dc {vdd*bit2} pwl(0 0 100n {vdd*bit2})
Vb3 b3_src 0 dc {vdd*bit3} pwl(0 0 100n {vdd*bit3})
Vb4 b4_src 0 dc {vdd*bit4} pwl(0 0 100n {vdd*bit4})
Rb0 b0_src b0 300
Rb1 b1_src b1 300
Rb2 b2_src b2 300
Rb3 b3_src b3 300
Rb4 b4_src b4 300
Xdac1 tail1 ivco_start vt b0 b1 b2 b3 b4 0 vco_dac
Xdac2 tail2 ivco_start vt b0 b1 b2 b3 b4 0 vco_dac
Xdac3 tail3 ivco_start vt b0 b1 b2 b3 b4 0 vco_dac
Xdac4 tail4 ivco_start vt b0 b1 b2 b3 b4 0 vco_dac
Xdac_rep rtail ivco_start vt b0 b1 b2 b3 b4 0 vco_dac_replica

* Tails and the V-to-I's output vt are held at the ring's operating point at band 20 and 0.325 V, tt.
* They ramp with the supply, because tails held high under an unpowered bias stop the power-up's
* operating point at ff.
.param tail_v=0.297 replica_tail_v=0.375 tune_v=0.205
Vtail1 tail1 0 dc {tail_v} pwl(0 0 100n {tail_v})
Vtail2 tail2 0 dc {tail_v} pwl(0 0 100n {tail_v})
Vtail3 tail3 0 dc {tail_v} pwl(0 0 100n {tail_v})
Vtail4 tail4 0 dc {tail_v} pwl(0 0 100n {tail_v})
Vtail_rep rtail 0 dc {replica_tail_v} pwl(0 0 100n {replica_tail_v})
Vtune vt_src 0 dc {tune_v} pwl(0 0 100n {tune_v})
Rtune vt_src vt 1k

* Gear, because trap rings on the logic nodes at the long steps of the relaxation
.options method=gear vntol=1e-8

.control
* Vectors made here belong to the const plot, so later analyses update them and a failed one leaves
* the value below.
let failed = 0
let vdd_level = @vdd[dc]
let vpre_00_v = -1
let vpre_01_v = -1
let vpre_11_v = -1
let vpre_10_v = -1
let tail_settled = -1
let relax_tau_us = -1

* static outputs for each preset code
op
let icp_ua = i(vicp_meas)*1e6
let idtc_ua = i(vidtc_meas)*1e6
let ibuf_ua = i(vbuf1_meas)*1e6/2
let ivco_unit_ua = -i(vunit_d)*1e6
let bias_power_uw = -i(vdd)*vdd*1e6
let vpre_00_v = v(vpre)
print icp_ua
print idtc_ua
print ibuf_ua
print ivco_unit_ua
print bias_power_uw

* Each code solves from scratch: a Newton step from the last code's point can go to NaN at ff.
alterparam pre0_level = $&vdd_level
reset
destroy all
op
let vpre_01_v = v(vpre)
alterparam pre1_level = $&vdd_level
reset
destroy all
op
let vpre_11_v = v(vpre)
alterparam pre0_level = 0
reset
destroy all
op
let vpre_10_v = v(vpre)
alterparam pre1_level = 0
reset
destroy all
if (vpre_00_v < 0) or (vpre_01_v < 0) or (vpre_11_v < 0) or (vpre_10_v < 0)
  echo "FAILED: a preset code has no operating point"
  let failed = failed + 1
end
print vpre_00_v
print vpre_01_v
print vpre_11_v
print vpre_10_v

* Start-up copy settled with fast low. The tail current moves by about 1e-3 of itself, so reltol is
* tightened from here on; at 1e-5 the preset codes' operating points fail at ff.
option reltol=1e-5
op
let tail_settled = -(i(vtail1) + i(vtail2) + i(vtail3) + i(vtail4))
if tail_settled <= 0
  echo "FAILED: the settled start-up copy has no operating point"
  let failed = failed + 1
end
let ring_tail_ua = tail_settled*1e6
let filter_drop_mv = (v(xbias_start.ud) - v(ivco_start))*1e3
set settled_amps = "$&tail_settled"
print ring_tail_ua
print filter_drop_mv

* Relaxation time constant: the supply's small-signal path to the tails has one slow pole, at ivco
* with fast low, so the phase lag at 1 kHz gives it.
ac lin 1 1k 1k
let lag = real(-cph(-(i(vtail1) + i(vtail2) + i(vtail3) + i(vtail4))))
if (lag > 0) and (lag < pi/2)
  let relax_tau_us = 1e6*tan(lag)/(2*pi*1k)
end
if relax_tau_us <= 0
  echo "FAILED: the tails lag the supply by $&lag rad at 1 kHz"
  let failed = failed + 1
end
print relax_tau_us

* preset step 0.20 V to 0.45 V, and power-up with fast high
option reltol=1e-4
tran 2n $&const.t_stop 0 50n
let t_end = time[length(time)-1]
if t_end < const.t_stop
  echo "FAILED: the transient stopped at $&t_end s"
  let failed = failed + 1
end
let vend = -1
let tset = -1
meas tran vend find v(vlf) at=2u
let vtol = vend - 0.001
meas tran tset when v(vlf)=vtol rise=1
if (vend < 0) or (tset < 10n)
  echo "FAILED: the preset step was not measured"
  let failed = failed + 1
end
let vpre_settle_ns = (tset - 10n)*1e9
print vpre_settle_ns

* tail current against its settled value
let share = 100*(-(i(vtail1) + i(vtail2) + i(vtail3) + i(vtail4))/$settled_amps - 1)
let share_fast = -1e9
let share_wait = -1e9
let share_end = -1e9
meas tran share_fast find share at=$&const.t_fast
meas tran share_wait find share at=$&const.t_wait
meas tran share_end find share at=$&t_end
if (share_fast < -1e8) or (share_wait < -1e8) or (share_end < -1e8)
  echo "FAILED: a share measure failed"
  let failed = failed + 1
end
let fast_share_pct = share_fast
let wait_share_pct = share_wait
let end_share_pct = share_end
let wait_offset_pct = abs(share_wait)
print fast_share_pct
print wait_share_pct
print wait_offset_pct
print end_share_pct

* last time outside 0.5 %, from below and, when the share rose above the band afterwards, from above
let t_below = -1
meas tran t_below when share=-0.5 cross=last
let share_max = -1e9
meas tran share_max max share from=$&t_below to=$&t_end
if (t_below <= 0) or (share_max < -1e8) or (abs(share_end) >= 0.5)
  echo "FAILED: the tail current did not settle within 0.5 % in the run"
  let failed = failed + 1
end
if abs(share_end) >= 0.05
  echo "FAILED: the run ends $&share_end % off the operating point"
  let failed = failed + 1
end
let t_settle = t_below
if share_max >= 0.5
  let t_above = -1
  meas tran t_above when share=0.5 cross=last
  if t_above <= t_below
    echo "FAILED: the last crossing of +0.5 % was not measured"
    let failed = failed + 1
  end
  let t_settle = t_above
end
let settle_us = 1e6*t_settle
print settle_us

echo "failed_measures = $&failed"
rusage time
if failed > 0
  quit 1
end
echo "bias bench done"
.endc
.end
